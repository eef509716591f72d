notrsw gate drivers into the gate networks of their paths

.include ../build/xschem/subckt/sw_leg.spice
.include ../build/xschem/subckt/att_pad.spice
.include ../spice/sw_wells.spice

.param vcm={3*vdd/11}
.csparam vddbench={vdd}

vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* driver inputs from kit inverters
vpin_vdd pin_vdd 0 {vdd}
vcmd_n cmd_n 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 30n 0 30.1n {vdd})
xinverter_tx cmd_n 0 0 pin_vdd pin_vdd in_tx sky130_fd_sc_hd__inv_2
xinverter_rx cmd_n 0 0 pin_vdd pin_vdd in_rx sky130_fd_sc_hd__inv_2
xinverter_att cmd_n 0 0 pin_vdd pin_vdd in_att sky130_fd_sc_hd__inv_2
xinverter_sh cmd_n 0 0 pin_vdd pin_vdd in_sh sky130_fd_sc_hd__inv_2

xdrvtx in_tx gtx vdd 0 gate_drv
xdrvrx in_rx grx vdd 0 gate_drv
xdrvatt in_att gatt vdd 0 gate_drv
xdrvsh in_sh gsh vdd 0 gate_drv

* gate rails on third metal, 9 ohm and 12 fF per 115 um, every gate at the far end
rtx_rail gtx gtx_far 9
ctx_near gtx 0 6f
ctx_far gtx_far 0 6f
rrx_rail grx grx_far 9
crx_near grx 0 6f
crx_far grx_far 0 6f
ratt_rail gatt gatt_far 19.7
catt_near gatt 0 13.2f
catt_far gatt_far 0 13.2f
rsh_rail gsh gsh_far 19.7
csh_near gsh 0 13.2f
csh_far gsh_far 0 13.2f

* transmit and receive pairs, drains and sources at vcm
xtxp vcm vcm gtx_far pw1 dnw1 vdd 0 sw_leg
xtxn vcm vcm gtx_far pw2 dnw2 vdd 0 sw_leg
xrxp vcm vcm grx_far pw3 dnw3 vdd 0 sw_leg
xrxn vcm vcm grx_far pw4 dnw4 vdd 0 sw_leg

* attenuator, series and receive-end shunts on gatt, inner shunts on gsh
xpad vcm vcm vcm vcm gatt_far gsh_far vcm pw5 dnw5 pw6 dnw6 pw7 dnw7 pw8 dnw8 pw9 dnw9 pw10 dnw10 vdd 0 att_pad
xwells pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 pw5 dnw5 pw6 dnw6 pw7 dnw7 pw8 dnw8 pw9 dnw9 pw10 dnw10 0 sw_wells magic=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

echo "vdd = $&vddbench" > drv_edge.info
save in_tx gtx in_rx grx in_att gatt in_sh gsh

* the step limit of the single driver's bench
tran 5p 55n 0 9p
wrdata drv_edge.dat in_tx gtx in_rx grx in_att gatt in_sh gsh
.endc

.end
