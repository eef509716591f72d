notrsw bias after power-up, transmit mode, 10 pF of outside coupling on every rf port

.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice

.csparam vddbench={vdd}
.csparam rampstart=10e-9

* the dc value sets the final operating point, the ramp drives the transient
vdd vdd 0 dc {vdd} pwl(0 0 10n 0 110n {vdd})

* driver inputs held for transmit mode by kit inverters on the same supply
xitx 0 0 0 vdd vdd txon sky130_fd_sc_hd__inv_2
xirx vdd 0 0 vdd vdd rxon sky130_fd_sc_hd__inv_2

xdut antp antn txp txn rxp rxn txon rxon vdd 0 trsw_rf

* every port's 50 ohm termination behind 10 pF of outside coupling
cblock_antp antp ap1 10p
cblock_antn antn an1 10p
cblock_txp txp tp1 10p
cblock_txn txn tn1 10p
cblock_rxp rxp rp1 10p
cblock_rxn rxn rn1 10p
rload_antp ap1 0 50
rload_antn an1 0 50
rload_txp tp1 0 50
rload_txn tn1 0 50
rload_rxp rp1 0 50
rload_rxn rn1 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* final dc value at full supply, coupling capacitors charged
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
