notrsw large-signal loss and gate stress, transmit mode, 2.45 GHz

.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice

* available power of each 100 ohm differential source, open-circuit peak per side sqrt(8 x 100 x p) / 2
.param freq=2.45e9 plarge=17 psmall=-10
.param alarge={sqrt(8*100*1e-3*pwr(10,plarge/10))/2}
.param asmall={sqrt(8*100*1e-3*pwr(10,psmall/10))/2}
.csparam freq=2.45e9 plarge=17 psmall=-10

vdd vdd 0 {vdd}

* large-signal copy
xbig antp antn txp txn rxp rxn vdd 0 vdd 0 trsw_rf
vsource_txp sp 0 dc 0 sin(0 {alarge} {freq})
vsource_txn sn 0 dc 0 sin(0 {-alarge} {freq})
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

* small-signal reference copy
xref antp_ref antn_ref txp_ref txn_ref rxp_ref rxn_ref vdd 0 vdd 0 trsw_rf
vsource_txp_ref sp_ref 0 dc 0 sin(0 {asmall} {freq})
vsource_txn_ref sn_ref 0 dc 0 sin(0 {-asmall} {freq})
rsource_txp_ref sp_ref sp1_ref 50
rsource_txn_ref sn_ref sn1_ref 50
cblock_txp_ref sp1_ref txp_ref 1n
cblock_txn_ref sn1_ref txn_ref 1n
cblock_antp_ref antp_ref ap1_ref 1n
cblock_antn_ref antn_ref an1_ref 1n
rload_antp_ref ap1_ref 0 50
rload_antn_ref an1_ref 0 50
cblock_rxp_ref rxp_ref rp1_ref 1n
cblock_rxn_ref rxn_ref rn1_ref 1n
rload_rxp_ref rp1_ref 0 50
rload_rxn_ref rn1_ref 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save antp antn antp_ref antn_ref txp txn rxp rxn xbig.antpc xbig.antnc xbig.txpc xbig.txnc xbig.rxpc xbig.rxnc xbig.xcore.xtxp_g xbig.xcore.xtxn_g xbig.xcore.xrxp_g xbig.xcore.xrxn_g

let period = 1/freq
let stop = 30*period
tran 1p $&stop 0 2p
linearize
let g_tp = v(xbig.xcore.xtxp_g)
let d_tp = v(xbig.txpc)
let s_tp = v(xbig.antpc)
let g_tn = v(xbig.xcore.xtxn_g)
let d_tn = v(xbig.txnc)
let s_tn = v(xbig.antnc)
let g_rp = v(xbig.xcore.xrxp_g)
let d_rp = v(xbig.rxpc)
let s_rp = v(xbig.antpc)
let g_rn = v(xbig.xcore.xrxn_g)
let d_rn = v(xbig.rxnc)
let s_rn = v(xbig.antnc)
wrdata power.dat antp antn antp_ref antn_ref g_tp d_tp s_tp g_tn d_tn s_tn g_rp d_rp s_rp g_rn d_rn s_rn
echo "freq_hz = $&freq" > power.info
echo "large_dbm = $&plarge" >> power.info
echo "small_dbm = $&psmall" >> power.info
echo "load_ohm = 100" >> power.info
echo "cycles = 30" >> power.info
echo "measured_cycles = 10" >> power.info
.endc

.end
