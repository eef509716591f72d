notrsw bias after power-up, transmit mode, 10 pF of outside coupling on every rf port

.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice

.csparam vddbench={vdd}
.csparam rampstart=10e-9

* the dc value sets the final operating point and the ramp drives the transient.
vdd vdd 0 dc {vdd} pwl(0 0 10n 0 110n {vdd})

* driver inputs in transmit mode
xinverter_tx 0 0 0 vdd vdd txon sky130_fd_sc_hd__inv_2
xinverter_rx vdd 0 0 vdd vdd rxon sky130_fd_sc_hd__inv_2

xdut antp antn txp txn rxp rxn txon rxon 0 txon vdd 0 trsw_rf

* outside coupling and terminations
cblock_antp antp port_antp 10p
cblock_antn antn port_antn 10p
cblock_txp txp port_txp 10p
cblock_txn txn port_txn 10p
cblock_rxp rxp port_rxp 10p
cblock_rxn rxn port_rxn 10p
rload_antp port_antp 0 50
rload_antn port_antn 0 50
rload_txp port_txp 0 50
rload_txn port_txn 0 50
rload_rxp port_rxp 0 50
rload_rxn port_rxn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* final values at full supply
op
let vcm_final = v(xdut.xcore.vcm)
let antp_final = v(antp)
let antn_final = v(antn)
let txp_final = v(txp)
let txn_final = v(txn)
let rxp_final = v(rxp)
let rxn_final = v(rxn)
echo "vdd = $&vddbench" > settle.info
echo "start_s = $&rampstart" >> settle.info
echo "final_vcm = $&vcm_final" >> settle.info
echo "final_antp = $&antp_final" >> settle.info
echo "final_antn = $&antn_final" >> settle.info
echo "final_txp = $&txp_final" >> settle.info
echo "final_txn = $&txn_final" >> settle.info
echo "final_rxp = $&rxp_final" >> settle.info
echo "final_rxn = $&rxn_final" >> settle.info

save xdut.xcore.vcm antp antn txp txn rxp rxn
tran 1n 30u 0 10n
let vcm = v(xdut.xcore.vcm)
wrdata settle.dat vcm antp antn txp txn rxp rxn
.endc

.end
