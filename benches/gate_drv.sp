notrsw gate driver into the gates of one switch pair

.csparam vddbench={vdd}

vdd vdd 0 {vdd}

* driver input from a kit inverter on its own supply, which turns the pair on at 5 ns and off at 30 ns
vpins vpins 0 {vdd}
vcmds cmds 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 30n 0 30.1n {vdd})
xicmd cmds 0 0 vpins vpins cmd sky130_fd_sc_hd__inv_2
xdrv cmd gate vdd 0 gate_drv

* transmit pair with its wells, the spare pockets reverse-biased at the rails
xlegp txp antp gate pwp dnwp vdd 0 sw_leg
xlegn txn antn gate pwn dnwn vdd 0 sw_leg
xwells pwp dnwp pwn dnwn 0 vdd 0 vdd 0 sw_wells linear_pw=0 linear_dnw=0

* rf nodes at vcm, terminated through fixture dc blocks
xbias antp antn txp txn rxp rxn vcm vdd 0 cm_bias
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

echo "vdd = $&vddbench" > gate_drv.info
save cmd gate xlegp.g xlegn.g

* a 10 ps step limit ended the run at 55 ns with a timestep too small at ff_m40C_1v98 and fs_m40C_1v62
tran 5p 55n 0 9p
let gate_p = v(xlegp.g)
let gate_n = v(xlegn.g)
wrdata gate_drv.dat cmd gate gate_p gate_n
.endc

.end
