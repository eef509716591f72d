notrsw one carrier through the selected path, for the model's tables

.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice

* transmit mode drives TX, receive and attenuated receive drive ANT, each from a 100 ohm
* differential source of the given available power. Every other port is a 50 ohm load through
* its dc block.
.param freq=2.45e9 pin=-10 txmode=1 attmode=0
.param amplitude={sqrt(8*100*1e-3*pwr(10,pin/10))/2}
.csparam freqbench={freq}
.csparam pinbench={pin}
.csparam txmodebench={txmode}
.csparam attmodebench={attmode}

vdd vdd 0 {vdd}
* driver inputs tied to the rails, since a source's branch current at a driver input failed
* ngspice's convergence test near the carrier's crests
rtxon_high txon vdd {1 + 1e12*(1 - txmode)}
rtxon_low txon 0 {1 + 1e12*txmode}
rrxon_high rxon vdd {1 + 1e12*(txmode + attmode)}
rrxon_low rxon 0 {1 + 1e12*(1 - txmode - attmode)}
ratton_high atton vdd {1 + 1e12*(1 - attmode)}
ratton_low atton 0 {1 + 1e12*attmode}
rshon_high shon vdd {1 + 1e12*(1 - txmode - attmode)}
rshon_low shon 0 {1 + 1e12*(txmode + attmode)}
xdut antp antn txp txn rxp rxn txon rxon atton shon vdd 0 trsw_rf

* ports
* the 100 pf dc blocks (0.65 ohm at 2.45 GHz) keep the matrix conditioned once a time step is cut,
* where 1 nf blocks held ngspice at steps of 1e-20 s for the rest of the budget
vsource_txp source_txp 0 dc 0 sin(0 {txmode*amplitude} {freq})
vsource_txn source_txn 0 dc 0 sin(0 {-txmode*amplitude} {freq})
vsource_antp source_antp 0 dc 0 sin(0 {(1-txmode)*amplitude} {freq})
vsource_antn source_antn 0 dc 0 sin(0 {-(1-txmode)*amplitude} {freq})
rport_txp source_txp port_txp 50
rport_txn source_txn port_txn 50
rport_antp source_antp port_antp 50
rport_antn source_antn port_antn 50
rport_rxp port_rxp 0 50
rport_rxn port_rxn 0 50
cblock_txp port_txp txp 100p
cblock_txn port_txn txn 100p
cblock_antp port_antp antp 100p
cblock_antn port_antn antn 100p
cblock_rxp port_rxp rxp 100p
cblock_rxn port_rxn rxn 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save antp antn txp txn rxp rxn xdut.antp_core xdut.antn_core xdut.txp_core xdut.txn_core xdut.rxp_core xdut.rxn_core xdut.xcore.xtxp_g xdut.xcore.xtxn_g xdut.xcore.xrxp_g xdut.xcore.xrxn_g xdut.xcore.xpad_gseriesp xdut.xcore.xpad_gseriesn xdut.xcore.xpad_ginnerp xdut.xcore.xpad_ginnern xdut.xcore.xpad_gouterp xdut.xcore.xpad_goutern xdut.xcore.xpad_midp xdut.xcore.xpad_midn xdut.xcore.xpad_innerp xdut.xcore.xpad_innern xdut.xcore.xpad_outerp xdut.xcore.xpad_outern

let period = 1/freqbench
let stop = 30*period
tran 1p $&stop 0 2p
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
wrdata carrier.dat antp antn txp txn rxp rxn gate_txp gate_txn gate_rxp gate_rxn gate_seriesp gate_seriesn gate_innerp gate_innern gate_outerp gate_outern channel_antp channel_antn channel_txp channel_txn channel_rxp channel_rxn channel_midp channel_midn channel_innerp channel_innern channel_outerp channel_outern
echo "freq_hz = $&freqbench" > carrier.info
echo "pin_dbm = $&pinbench" >> carrier.info
echo "txmode = $&txmodebench" >> carrier.info
echo "attmode = $&attmodebench" >> carrier.info
echo "load_ohm = 100" >> carrier.info
echo "cycles = 30" >> carrier.info
echo "measured_cycles = 10" >> carrier.info
.endc

.end
