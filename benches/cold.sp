notrsw transmit leg opened under carrier power, +10 dBm and +17 dBm

.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice

* the transmit driver input falls at 4 ns with the carrier still on, as in sleep or a mode change.
* the receive driver input rises 15 ns later, after the sequencer's gap. the inner shunts of the
* attenuator follow the transmit command and the attenuated path stays off.
.param freq=2.45e9 pcold=10 phot=17
.param acold={sqrt(8*100*1e-3*pwr(10,pcold/10))/2}
.param ahot={sqrt(8*100*1e-3*pwr(10,phot/10))/2}

* abstol 1 uA lets the current test pass against the rounding noise of the kit well diodes'
* picoohm series resistance, and reltol 1e-4 keeps the peaks as accurate as the power bench's
.option reltol=1e-4 abstol=1e-6

vdd vdd 0 {vdd}

* driver inputs
vpin_vdd pin_vdd 0 {vdd}
vtxon_n txon_n 0 pwl(0 0 4n 0 4.1n {vdd})
vrxon_n rxon_n 0 pwl(0 {vdd} 19n {vdd} 19.1n 0)
xinverter_tx txon_n 0 0 pin_vdd pin_vdd txon sky130_fd_sc_hd__inv_2
xinverter_rx rxon_n 0 0 pin_vdd pin_vdd rxon sky130_fd_sc_hd__inv_2

* +10 dBm copy
xcold antp antn txp txn rxp rxn txon rxon 0 txon vdd 0 trsw_rf
vsource_txp source_txp 0 dc 0 sin(0 {acold} {freq})
vsource_txn source_txn 0 dc 0 sin(0 {-acold} {freq})
rsource_txp source_txp port_txp 50
rsource_txn source_txn port_txn 50
cblock_txp port_txp txp 1n
cblock_txn port_txn txn 1n
cblock_antp antp port_antp 1n
cblock_antn antn port_antn 1n
rload_antp port_antp 0 50
rload_antn port_antn 0 50
cblock_rxp rxp port_rxp 1n
cblock_rxn rxn port_rxn 1n
rload_rxp port_rxp 0 50
rload_rxn port_rxn 0 50

* +17 dBm copy
xhot antp_hot antn_hot txp_hot txn_hot rxp_hot rxn_hot txon rxon 0 txon vdd 0 trsw_rf
vsource_txp_hot source_txp_hot 0 dc 0 sin(0 {ahot} {freq})
vsource_txn_hot source_txn_hot 0 dc 0 sin(0 {-ahot} {freq})
rsource_txp_hot source_txp_hot port_txp_hot 50
rsource_txn_hot source_txn_hot port_txn_hot 50
cblock_txp_hot port_txp_hot txp_hot 1n
cblock_txn_hot port_txn_hot txn_hot 1n
cblock_antp_hot antp_hot port_antp_hot 1n
cblock_antn_hot antn_hot port_antn_hot 1n
rload_antp_hot port_antp_hot 0 50
rload_antn_hot port_antn_hot 0 50
cblock_rxp_hot rxp_hot port_rxp_hot 1n
cblock_rxn_hot rxn_hot port_rxn_hot 1n
rload_rxp_hot port_rxp_hot 0 50
rload_rxn_hot port_rxn_hot 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save txon rxon xcold.antp_core xcold.antn_core xcold.txp_core xcold.txn_core xcold.rxp_core xcold.rxn_core xcold.xcore.xtxp_g xcold.xcore.xtxn_g xcold.xcore.xrxp_g xcold.xcore.xrxn_g xcold.xcore.xpad_gseriesp xcold.xcore.xpad_gseriesn xcold.xcore.xpad_ginnerp xcold.xcore.xpad_ginnern xcold.xcore.xpad_gouterp xcold.xcore.xpad_goutern xcold.xcore.xpad_midp xcold.xcore.xpad_midn xcold.xcore.xpad_innerp xcold.xcore.xpad_innern xcold.xcore.xpad_outerp xcold.xcore.xpad_outern xhot.antp_core xhot.antn_core xhot.txp_core xhot.txn_core xhot.rxp_core xhot.rxn_core xhot.xcore.xtxp_g xhot.xcore.xtxn_g xhot.xcore.xrxp_g xhot.xcore.xrxn_g xhot.xcore.xpad_gseriesp xhot.xcore.xpad_gseriesn xhot.xcore.xpad_ginnerp xhot.xcore.xpad_ginnern xhot.xcore.xpad_gouterp xhot.xcore.xpad_goutern xhot.xcore.xpad_midp xhot.xcore.xpad_midn xhot.xcore.xpad_innerp xhot.xcore.xpad_innern xhot.xcore.xpad_outerp xhot.xcore.xpad_outern

tran 1p 30n 0 2p
linearize
let gate_txp = v(xcold.xcore.xtxp_g)
let gate_txn = v(xcold.xcore.xtxn_g)
let gate_rxp = v(xcold.xcore.xrxp_g)
let gate_rxn = v(xcold.xcore.xrxn_g)
let gate_seriesp = v(xcold.xcore.xpad_gseriesp)
let gate_seriesn = v(xcold.xcore.xpad_gseriesn)
let gate_innerp = v(xcold.xcore.xpad_ginnerp)
let gate_innern = v(xcold.xcore.xpad_ginnern)
let gate_outerp = v(xcold.xcore.xpad_gouterp)
let gate_outern = v(xcold.xcore.xpad_goutern)
let channel_antp = v(xcold.antp_core)
let channel_antn = v(xcold.antn_core)
let channel_txp = v(xcold.txp_core)
let channel_txn = v(xcold.txn_core)
let channel_rxp = v(xcold.rxp_core)
let channel_rxn = v(xcold.rxn_core)
let channel_midp = v(xcold.xcore.xpad_midp)
let channel_midn = v(xcold.xcore.xpad_midn)
let channel_innerp = v(xcold.xcore.xpad_innerp)
let channel_innern = v(xcold.xcore.xpad_innern)
let channel_outerp = v(xcold.xcore.xpad_outerp)
let channel_outern = v(xcold.xcore.xpad_outern)
let gate_txp_hot = v(xhot.xcore.xtxp_g)
let gate_txn_hot = v(xhot.xcore.xtxn_g)
let gate_rxp_hot = v(xhot.xcore.xrxp_g)
let gate_rxn_hot = v(xhot.xcore.xrxn_g)
let gate_seriesp_hot = v(xhot.xcore.xpad_gseriesp)
let gate_seriesn_hot = v(xhot.xcore.xpad_gseriesn)
let gate_innerp_hot = v(xhot.xcore.xpad_ginnerp)
let gate_innern_hot = v(xhot.xcore.xpad_ginnern)
let gate_outerp_hot = v(xhot.xcore.xpad_gouterp)
let gate_outern_hot = v(xhot.xcore.xpad_goutern)
let channel_antp_hot = v(xhot.antp_core)
let channel_antn_hot = v(xhot.antn_core)
let channel_txp_hot = v(xhot.txp_core)
let channel_txn_hot = v(xhot.txn_core)
let channel_rxp_hot = v(xhot.rxp_core)
let channel_rxn_hot = v(xhot.rxn_core)
let channel_midp_hot = v(xhot.xcore.xpad_midp)
let channel_midn_hot = v(xhot.xcore.xpad_midn)
let channel_innerp_hot = v(xhot.xcore.xpad_innerp)
let channel_innern_hot = v(xhot.xcore.xpad_innern)
let channel_outerp_hot = v(xhot.xcore.xpad_outerp)
let channel_outern_hot = v(xhot.xcore.xpad_outern)
wrdata cold.dat txon rxon gate_txp gate_txn gate_rxp gate_rxn gate_seriesp gate_seriesn gate_innerp gate_innern gate_outerp gate_outern channel_antp channel_antn channel_txp channel_txn channel_rxp channel_rxn channel_midp channel_midn channel_innerp channel_innern channel_outerp channel_outern gate_txp_hot gate_txn_hot gate_rxp_hot gate_rxn_hot gate_seriesp_hot gate_seriesn_hot gate_innerp_hot gate_innern_hot gate_outerp_hot gate_outern_hot channel_antp_hot channel_antn_hot channel_txp_hot channel_txn_hot channel_rxp_hot channel_rxn_hot channel_midp_hot channel_midn_hot channel_innerp_hot channel_innern_hot channel_outerp_hot channel_outern_hot
.endc

.end
