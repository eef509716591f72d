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
xdut antp antn txp txn rxp rxn tx_on rx_on 0 tx_on vdd 0 trsw_rf

* gate commands through kit inverters, like the sequencer's outputs
* receive opens at 20 ns and transmit closes at 30 ns, then transmit opens at 60 ns and receive closes at 70 ns.
vpin_vdd pin_vdd 0 {vdd}
vtx_on_n tx_on_n 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd})
vrx_on_n rx_on_n 0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0)
xinverter_tx tx_on_n 0 0 pin_vdd pin_vdd tx_on sky130_fd_sc_hd__inv_1
xinverter_rx rx_on_n 0 0 pin_vdd pin_vdd rx_on sky130_fd_sc_hd__inv_1

* carrier source and terminations
vsource_antp source_antp 0 dc 0 sin(0 {acarrier} {freq})
vsource_antn source_antn 0 dc 0 sin(0 {-acarrier} {freq})
rsource_antp source_antp port_antp {rsource}
rsource_antn source_antn port_antn {rsource}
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
