notrsw receive, attenuated receive and sleep with +15 dBm arriving at ANT

.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice

* the attenuated path turns on at 10 ns and the receive path off at 15 ns, make-before-break as
* the sequencer does it, then sleep turns everything off at 25 ns with the signal still there.
* pant is the available power of a 100 ohm differential source at ANT.
.param freq=2.45e9 pant=15
.param amplitude={sqrt(8*100*1e-3*pwr(10,pant/10))/2}
.csparam vddbench={vdd}
.csparam pantbench={pant}

* the power bench's tolerances, for the same reasons
.option reltol=1e-4 abstol=1e-6

vdd vdd 0 {vdd}

* driver inputs through kit inverters, like the sequencer's outputs
vpin_vdd pin_vdd 0 {vdd}
vrxon_n rxon_n 0 pwl(0 0 15n 0 15.1n {vdd})
vatton_n atton_n 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 25n 0 25.1n {vdd})
xinverter_rx rxon_n 0 0 pin_vdd pin_vdd rxon sky130_fd_sc_hd__inv_2
xinverter_att atton_n 0 0 pin_vdd pin_vdd atton sky130_fd_sc_hd__inv_2
xinverter_sh atton_n 0 0 pin_vdd pin_vdd shon sky130_fd_sc_hd__inv_2

xdut antp antn txp txn rxp rxn 0 rxon atton shon vdd 0 trsw_rf
vsource_antp source_antp 0 dc 0 sin(0 {amplitude} {freq})
vsource_antn source_antn 0 dc 0 sin(0 {-amplitude} {freq})
rsource_antp source_antp port_antp 50
rsource_antn source_antn port_antn 50
cblock_antp port_antp antp 1n
cblock_antn port_antn antn 1n
cblock_txp txp port_txp 1n
cblock_txn txn port_txn 1n
rload_txp port_txp 0 50
rload_txn port_txn 0 50
cblock_rxp rxp port_rxp 1n
cblock_rxn rxn port_rxn 1n
rload_rxp port_rxp 0 50
rload_rxn port_rxn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save rxon atton shon xdut.antp_core xdut.antn_core xdut.txp_core xdut.txn_core xdut.rxp_core xdut.rxn_core xdut.xcore.xtxp_g xdut.xcore.xtxn_g xdut.xcore.xrxp_g xdut.xcore.xrxn_g xdut.xcore.xpad_gseriesp xdut.xcore.xpad_gseriesn xdut.xcore.xpad_ginnerp xdut.xcore.xpad_ginnern xdut.xcore.xpad_gouterp xdut.xcore.xpad_goutern xdut.xcore.xpad_midp xdut.xcore.xpad_midn xdut.xcore.xpad_innerp xdut.xcore.xpad_innern xdut.xcore.xpad_outerp xdut.xcore.xpad_outern

tran 1p 35n 0 2p
linearize
let gate_txp = v(xdut.xcore.xtxp_g)
let gate_txn = v(xdut.xcore.xtxn_g)
let gate_rxp = v(xdut.xcore.xrxp_g)
let gate_rxn = v(xdut.xcore.xrxn_g)
let gate_seriesp = v(xdut.xcore.xpad_gseriesp)
let gate_seriesn = v(xdut.xcore.xpad_gseriesn)
let gate_innerp = v(xdut.xcore.xpad_ginnerp)
let gate_innern = v(xdut.xcore.xpad_ginnern)
let gate_outerp = v(xdut.xcore.xpad_gouterp)
let gate_outern = v(xdut.xcore.xpad_goutern)
let channel_antp = v(xdut.antp_core)
let channel_antn = v(xdut.antn_core)
let channel_txp = v(xdut.txp_core)
let channel_txn = v(xdut.txn_core)
let channel_rxp = v(xdut.rxp_core)
let channel_rxn = v(xdut.rxn_core)
let channel_midp = v(xdut.xcore.xpad_midp)
let channel_midn = v(xdut.xcore.xpad_midn)
let channel_innerp = v(xdut.xcore.xpad_innerp)
let channel_innern = v(xdut.xcore.xpad_innern)
let channel_outerp = v(xdut.xcore.xpad_outerp)
let channel_outern = v(xdut.xcore.xpad_outern)
wrdata cold_antenna.dat rxon atton shon gate_txp gate_txn gate_rxp gate_rxn gate_seriesp gate_seriesn gate_innerp gate_innern gate_outerp gate_outern channel_antp channel_antn channel_txp channel_txn channel_rxp channel_rxn channel_midp channel_midn channel_innerp channel_innern channel_outerp channel_outern
echo "vdd = $&vddbench" > cold_antenna.info
echo "pant_dbm = $&pantbench" >> cold_antenna.info
echo "attenuated_ns = 10" >> cold_antenna.info
echo "break_ns = 15" >> cold_antenna.info
echo "sleep_ns = 25" >> cold_antenna.info
.endc

.end
