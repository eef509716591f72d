notrsw gate driver into the gates of one switch pair

.csparam vddbench={vdd}

vdd vdd 0 {vdd}

* driver input from a kit inverter
vpin_vdd pin_vdd 0 {vdd}
vcmd_n cmd_n 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 30n 0 30.1n {vdd})
xinverter_cmd cmd_n 0 0 pin_vdd pin_vdd cmd sky130_fd_sc_hd__inv_2
xdrv cmd gate vdd 0 gate_drv

* transmit pair and wells
xtxp txp antp gate pw_txp dnw_txp vdd 0 sw_leg
xtxn txn antn gate pw_txn dnw_txn vdd 0 sw_leg
xwells pw_txp dnw_txp pw_txn dnw_txn 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 sw_wells magic=0

* rf nodes at vcm
xbias antp antn txp txn rxp rxn centre vcm vdd 0 cm_bias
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

echo "vdd = $&vddbench" > gate_drv.info
save cmd gate xtxp.g xtxn.g

* the step limit is 9 ps because 10 ps stopped the run at 55 ns on a timestep too small
* at ff_m40C_1v98 and fs_m40C_1v62.
tran 5p 55n 0 9p
let gate_p = v(xtxp.g)
let gate_n = v(xtxn.g)
wrdata gate_drv.dat cmd gate gate_p gate_n
.endc

.end
