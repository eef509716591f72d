notrsw path switching from the gate commands, 0 dBm carrier at ANT

.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice

.param freq=2.45e9 pcarrier=0 rsource=50
.param acarrier={sqrt(8*2*rsource*1e-3*pwr(10,pcarrier/10))/2}
.csparam vddbench={vdd}
.csparam freqbench={freq}
.csparam pcarrierbench={pcarrier}
.csparam sourcebench={2*rsource}

vdd vdd 0 {vdd}
xdut antp antn txp txn rxp rxn tx_on rx_on vdd 0 trsw_rf

* gate commands through kit inverters, as from the sequencer's output cells:
* receive opens at 20 ns, transmit closes at 30 ns, opens at 60 ns, receive closes at 70 ns
vcommand vcommand 0 {vdd}
vtxs txs 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd})
vrxs rxs 0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0)
xinvtx txs 0 0 vcommand vcommand tx_on sky130_fd_sc_hd__inv_1
xinvrx rxs 0 0 vcommand vcommand rx_on sky130_fd_sc_hd__inv_1

* carrier from 100 ohm differential, 50 ohm terminations through dc blocks
vap sap 0 dc 0 sin(0 {acarrier} {freq})
van san 0 dc 0 sin(0 {-acarrier} {freq})
rap sap ap1 {rsource}
ran san an1 {rsource}
cap ap1 antp 1n
can an1 antn 1n
ctp txp tp1 1n
ctn txn tn1 1n
rtp tp1 0 50
rtn tn1 0 50
crp rxp rp1 1n
crn rxn rn1 1n
rrp rp1 0 50
rrn rn1 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

echo "vdd = $&vddbench" > switch.info
echo "carrier_hz = $&freqbench" >> switch.info
echo "carrier_dbm = $&pcarrierbench" >> switch.info
echo "source_ohm = $&sourcebench" >> switch.info

save tx_on rx_on txp txn rxp rxn
tran 5p 100n 0 5p
linearize
wrdata switch.dat tx_on rx_on txp txn rxp rxn
.endc

.end
