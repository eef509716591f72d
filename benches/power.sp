notrsw large-signal loss and gate stress, transmit mode, 2.45 GHz

.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice

* plarge and psmall are the available power of a 100 ohm differential source.
* each side's open-circuit peak is sqrt(8 x 100 x p) / 2.
.param freq=2.45e9 plarge=17 psmall=-10
.param alarge={sqrt(8*100*1e-3*pwr(10,plarge/10))/2}
.param asmall={sqrt(8*100*1e-3*pwr(10,psmall/10))/2}
.csparam freq=2.45e9 plarge=17 psmall=-10

* a reltol of 1e-3 read +17 dBm compression 7% low. abstol 1 uA lets the current test pass
* against the rounding noise of the kit well diodes' picoohm series resistance
.option reltol=1e-4 abstol=1e-6

vdd vdd 0 {vdd}

* large-signal copy
xbig antp antn txp txn rxp rxn vdd 0 0 vdd vdd 0 trsw_rf
vsource_txp source_txp 0 dc 0 sin(0 {alarge} {freq})
vsource_txn source_txn 0 dc 0 sin(0 {-alarge} {freq})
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

* small-signal reference copy
xref antp_ref antn_ref txp_ref txn_ref rxp_ref rxn_ref vdd 0 0 vdd vdd 0 trsw_rf
vsource_txp_ref source_txp_ref 0 dc 0 sin(0 {asmall} {freq})
vsource_txn_ref source_txn_ref 0 dc 0 sin(0 {-asmall} {freq})
rsource_txp_ref source_txp_ref port_txp_ref 50
rsource_txn_ref source_txn_ref port_txn_ref 50
cblock_txp_ref port_txp_ref txp_ref 1n
cblock_txn_ref port_txn_ref txn_ref 1n
cblock_antp_ref antp_ref port_antp_ref 1n
cblock_antn_ref antn_ref port_antn_ref 1n
rload_antp_ref port_antp_ref 0 50
rload_antn_ref port_antn_ref 0 50
cblock_rxp_ref rxp_ref port_rxp_ref 1n
cblock_rxn_ref rxn_ref port_rxn_ref 1n
rload_rxp_ref port_rxp_ref 0 50
rload_rxn_ref port_rxn_ref 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save antp antn antp_ref antn_ref txp txn rxp rxn xbig.antp_core xbig.antn_core xbig.txp_core xbig.txn_core xbig.rxp_core xbig.rxn_core xbig.xcore.xtxp_g xbig.xcore.xtxn_g xbig.xcore.xrxp_g xbig.xcore.xrxn_g xbig.xcore.xpad_gseriesp xbig.xcore.xpad_gseriesn xbig.xcore.xpad_ginnerp xbig.xcore.xpad_ginnern xbig.xcore.xpad_gouterp xbig.xcore.xpad_goutern xbig.xcore.xpad_midp xbig.xcore.xpad_midn xbig.xcore.xpad_innerp xbig.xcore.xpad_innern xbig.xcore.xpad_outerp xbig.xcore.xpad_outern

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
wrdata power.dat antp antn antp_ref antn_ref gate_txp gate_txn gate_rxp gate_rxn gate_seriesp gate_seriesn gate_innerp gate_innern gate_outerp gate_outern channel_antp channel_antn channel_txp channel_txn channel_rxp channel_rxn channel_midp channel_midn channel_innerp channel_innern channel_outerp channel_outern
echo "freq_hz = $&freq" > power.info
echo "large_dbm = $&plarge" >> power.info
echo "small_dbm = $&psmall" >> power.info
echo "load_ohm = 100" >> power.info
echo "cycles = 30" >> power.info
echo "measured_cycles = 10" >> power.info
.endc

.end
