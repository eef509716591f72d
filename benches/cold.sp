notrsw transmit leg opened under carrier power, +10 dBm and +17 dBm

.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice

* the transmit driver input falls at 4 ns with the carrier still on (sleep or a mode change),
* the receive driver input rises 15 ns later as the sequencer's gap gives
.param freq=2.45e9 pcold=10 phot=17
.param acold={sqrt(8*100*1e-3*pwr(10,pcold/10))/2}
.param ahot={sqrt(8*100*1e-3*pwr(10,phot/10))/2}

vdd vdd 0 {vdd}
vpins vpins 0 {vdd}
vtxs txs 0 pwl(0 0 4n 0 4.1n {vdd})
vrxs rxs 0 pwl(0 {vdd} 19n {vdd} 19.1n 0)
xitx txs 0 0 vpins vpins txon sky130_fd_sc_hd__inv_2
xirx rxs 0 0 vpins vpins rxon sky130_fd_sc_hd__inv_2

* +10 dBm copy
xcold antp antn txp txn rxp rxn txon rxon vdd 0 trsw_rf
vsource_txp sp 0 dc 0 sin(0 {acold} {freq})
vsource_txn sn 0 dc 0 sin(0 {-acold} {freq})
rsource_txp sp sp1 50
rsource_txn sn sn1 50
cblock_txp sp1 txp 1n
cblock_txn sn1 txn 1n
cblock_antp antp ap1 1n
cblock_antn antn an1 1n
rload_antp ap1 0 50
rload_antn an1 0 50
cblock_rxp rxp rp1 1n
cblock_rxn rxn rn1 1n
rload_rxp rp1 0 50
rload_rxn rn1 0 50

* +17 dBm copy
xhot antp_hot antn_hot txp_hot txn_hot rxp_hot rxn_hot txon rxon vdd 0 trsw_rf
vsource_txp_hot sp_hot 0 dc 0 sin(0 {ahot} {freq})
vsource_txn_hot sn_hot 0 dc 0 sin(0 {-ahot} {freq})
rsource_txp_hot sp_hot sp1_hot 50
rsource_txn_hot sn_hot sn1_hot 50
cblock_txp_hot sp1_hot txp_hot 1n
cblock_txn_hot sn1_hot txn_hot 1n
cblock_antp_hot antp_hot ap1_hot 1n
cblock_antn_hot antn_hot an1_hot 1n
rload_antp_hot ap1_hot 0 50
rload_antn_hot an1_hot 0 50
cblock_rxp_hot rxp_hot rp1_hot 1n
cblock_rxn_hot rxn_hot rn1_hot 1n
rload_rxp_hot rp1_hot 0 50
rload_rxn_hot rn1_hot 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save txon rxon xcold.antpc xcold.antnc xcold.txpc xcold.txnc xcold.rxpc xcold.rxnc xcold.xcore.xtxp_g xcold.xcore.xtxn_g xcold.xcore.xrxp_g xcold.xcore.xrxn_g xhot.antpc xhot.antnc xhot.txpc xhot.txnc xhot.rxpc xhot.rxnc xhot.xcore.xtxp_g xhot.xcore.xtxn_g xhot.xcore.xrxp_g xhot.xcore.xrxn_g

tran 1p 30n 0 2p
linearize
let g_tp = v(xcold.xcore.xtxp_g)
let d_tp = v(xcold.txpc)
let s_tp = v(xcold.antpc)
let g_tn = v(xcold.xcore.xtxn_g)
let d_tn = v(xcold.txnc)
let s_tn = v(xcold.antnc)
let g_rp = v(xcold.xcore.xrxp_g)
let d_rp = v(xcold.rxpc)
let s_rp = v(xcold.antpc)
let g_rn = v(xcold.xcore.xrxn_g)
let d_rn = v(xcold.rxnc)
let s_rn = v(xcold.antnc)
let g_tp_hot = v(xhot.xcore.xtxp_g)
let d_tp_hot = v(xhot.txpc)
let s_tp_hot = v(xhot.antpc)
let g_tn_hot = v(xhot.xcore.xtxn_g)
let d_tn_hot = v(xhot.txnc)
let s_tn_hot = v(xhot.antnc)
let g_rp_hot = v(xhot.xcore.xrxp_g)
let d_rp_hot = v(xhot.rxpc)
let s_rp_hot = v(xhot.antpc)
let g_rn_hot = v(xhot.xcore.xrxn_g)
let d_rn_hot = v(xhot.rxnc)
let s_rn_hot = v(xhot.antnc)
wrdata cold.dat txon rxon g_tp d_tp s_tp g_tn d_tn s_tn g_rp d_rp s_rp g_rn d_rn s_rn g_tp_hot d_tp_hot s_tp_hot g_tn_hot d_tn_hot s_tn_hot g_rp_hot d_rp_hot s_rp_hot g_rn_hot d_rn_hot s_rn_hot
.endc

.end
