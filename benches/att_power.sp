notrsw large-signal attenuation and gate stress, attenuated receive, 2.45 GHz at ANT

.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice

* plarge and psmall are the available power of a 100 ohm differential source at ANT.
* each side's open-circuit peak is sqrt(8 x 100 x p) / 2.
.param freq=2.45e9 plarge=15 psmall=-10
.param alarge={sqrt(8*100*1e-3*pwr(10,plarge/10))/2}
.param asmall={sqrt(8*100*1e-3*pwr(10,psmall/10))/2}
.csparam freq=2.45e9 plarge=15 psmall=-10

* the power bench's tolerances, for the same reasons
.option reltol=1e-4 abstol=1e-6

vdd vdd 0 {vdd}

* large-signal copy, attenuated path and inner shunts on
xbig antp antn txp txn rxp rxn 0 0 vdd vdd vdd 0 trsw_rf
vsource_antp source_antp 0 dc 0 sin(0 {alarge} {freq})
vsource_antn source_antn 0 dc 0 sin(0 {-alarge} {freq})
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

* small-signal reference copy
xref antp_ref antn_ref txp_ref txn_ref rxp_ref rxn_ref 0 0 vdd vdd vdd 0 trsw_rf
vsource_antp_ref source_antp_ref 0 dc 0 sin(0 {asmall} {freq})
vsource_antn_ref source_antn_ref 0 dc 0 sin(0 {-asmall} {freq})
rsource_antp_ref source_antp_ref port_antp_ref 50
rsource_antn_ref source_antn_ref port_antn_ref 50
cblock_antp_ref port_antp_ref antp_ref 1n
cblock_antn_ref port_antn_ref antn_ref 1n
cblock_txp_ref txp_ref port_txp_ref 1n
cblock_txn_ref txn_ref port_txn_ref 1n
rload_txp_ref port_txp_ref 0 50
rload_txn_ref port_txn_ref 0 50
cblock_rxp_ref rxp_ref port_rxp_ref 1n
cblock_rxn_ref rxn_ref port_rxn_ref 1n
rload_rxp_ref port_rxp_ref 0 50
rload_rxn_ref port_rxn_ref 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save rxp rxn rxp_ref rxn_ref xbig.antp_core xbig.antn_core xbig.txp_core xbig.txn_core xbig.rxp_core xbig.rxn_core xbig.xcore.xtxp_g xbig.xcore.xtxn_g xbig.xcore.xrxp_g xbig.xcore.xrxn_g xbig.xcore.xpad_gseriesp xbig.xcore.xpad_gseriesn xbig.xcore.xpad_ginnerp xbig.xcore.xpad_ginnern xbig.xcore.xpad_gouterp xbig.xcore.xpad_goutern xbig.xcore.xpad_midp xbig.xcore.xpad_midn xbig.xcore.xpad_innerp xbig.xcore.xpad_innern xbig.xcore.xpad_outerp xbig.xcore.xpad_outern

let period = 1/freq
let stop = 30*period
tran 1p $&stop 0 2p
linearize
let gate_txp = v(xbig.xcore.xtxp_g)
let gate_txn = v(xbig.xcore.xtxn_g)
let gate_rxp = v(xbig.xcore.xrxp_g)
let gate_rxn = v(xbig.xcore.xrxn_g)
let gate_seriesp = v(xbig.xcore.xpad_gseriesp)
let gate_seriesn = v(xbig.xcore.xpad_gseriesn)
let gate_innerp = v(xbig.xcore.xpad_ginnerp)
let gate_innern = v(xbig.xcore.xpad_ginnern)
let gate_outerp = v(xbig.xcore.xpad_gouterp)
let gate_outern = v(xbig.xcore.xpad_goutern)
let channel_antp = v(xbig.antp_core)
let channel_antn = v(xbig.antn_core)
let channel_txp = v(xbig.txp_core)
let channel_txn = v(xbig.txn_core)
let channel_rxp = v(xbig.rxp_core)
let channel_rxn = v(xbig.rxn_core)
let channel_midp = v(xbig.xcore.xpad_midp)
let channel_midn = v(xbig.xcore.xpad_midn)
let channel_innerp = v(xbig.xcore.xpad_innerp)
let channel_innern = v(xbig.xcore.xpad_innern)
let channel_outerp = v(xbig.xcore.xpad_outerp)
let channel_outern = v(xbig.xcore.xpad_outern)
wrdata att_power.dat rxp rxn rxp_ref rxn_ref gate_txp gate_txn gate_rxp gate_rxn gate_seriesp gate_seriesn gate_innerp gate_innern gate_outerp gate_outern channel_antp channel_antn channel_txp channel_txn channel_rxp channel_rxn channel_midp channel_midn channel_innerp channel_innern channel_outerp channel_outern
echo "freq_hz = $&freq" > att_power.info
echo "large_dbm = $&plarge" >> att_power.info
echo "small_dbm = $&psmall" >> att_power.info
echo "load_ohm = 100" >> att_power.info
echo "cycles = 30" >> att_power.info
echo "measured_cycles = 10" >> att_power.info
.endc

.end
