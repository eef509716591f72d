notrsw common-mode bias alone, ratio and settling after a supply ramp

.csparam vddbench={vdd}
.csparam rampstart=10e-9

* the dc value sets the final operating point, the ramp drives the transient
vdd vdd 0 dc {vdd} pwl(0 0 10n 0 110n {vdd})
xbias antp antn txp txn rxp rxn vcm vdd 0 cm_bias

* rf nodes terminated through fixture dc blocks
cblock_antp antp ap1 1n
cblock_antn antn an1 1n
cblock_txp txp tp1 1n
cblock_txn txn tn1 1n
cblock_rxp rxp rp1 1n
cblock_rxn rxn rn1 1n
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

* final dc value at full supply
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
