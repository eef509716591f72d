notrsw common-mode bias alone, ratio and settling after a supply ramp

.csparam vddbench={vdd}
.csparam rampstart=10e-9

* the dc value sets the final operating point and the ramp drives the transient.
vdd vdd 0 dc {vdd} pwl(0 0 10n 0 110n {vdd})
xbias antp antn txp txn rxp rxn centre vcm vdd 0 cm_bias

* rf node terminations
cblock_antp antp port_antp 1n
cblock_antn antn port_antn 1n
cblock_txp txp port_txp 1n
cblock_txn txn port_txn 1n
cblock_rxp rxp port_rxp 1n
cblock_rxn rxn port_rxn 1n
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

* final value at full supply
op
let vcm_final = v(vcm)
echo "vdd = $&vddbench" > settle.info
echo "start_s = $&rampstart" >> settle.info
echo "final_vcm = $&vcm_final" >> settle.info

save vdd vcm
tran 10n 4m 0 2u
wrdata settle.dat vdd vcm
.endc

.end
