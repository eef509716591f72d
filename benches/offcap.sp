notrsw off-state drain-source capacitance: drawn leg, kit-generated device and schematic device

.include ../spice/sw_wells.spice

* every device is off, with its gate behind the 5 kohm gate resistor and its drain and source at vcm.
.param freq=5.8e9 vcm={0.3*vdd}
.csparam freq=5.8e9

vdd vdd 0 {vdd}

* schematic device, body at ground
xsch sch_d sch_g sch_s 0 sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=32 ad=26.4 as=27.85 pd=170.56 ps=181.14
xsch_gate sch_g 0 0 sky130_fd_pr__res_high_po w=0.35 l=4.06
vsch_d sch_d 0 dc {vcm} ac 1
vsch_s sch_s 0 dc {vcm}

* kit-generated device, body at ground
xref ref_d ref_g ref_s 0 nfet_ref
xref_gate ref_g 0 0 sky130_fd_pr__res_high_po w=0.35 l=4.06
vref_d ref_d 0 dc {vcm} ac 1
vref_s ref_s 0 dc {vcm}

* drawn transmit p leg, wells at the rails
xcore ant_p ant_n tx_p tx_n rx_p rx_n 0 0 0 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 trsw_core
ctx tx_d tx_p 1n
vtx tx_d 0 dc 0 ac 1
cant ant_p ant_d 1n
vant ant_d 0 0
cground_tx_n tx_n 0 1n
cground_ant_n ant_n 0 1n
cground_rx_p rx_p 0 1n
cground_rx_n rx_n 0 1n

* drawn transmit p leg, floating wells
xfloat float_ant_p float_ant_n float_tx_p float_tx_n float_rx_p float_rx_n 0 0 0 0 float_pw1 float_dnw1 float_pw2 float_dnw2 float_pw3 float_dnw3 float_pw4 float_dnw4 float_pw5 float_dnw5 float_pw6 float_dnw6 float_pw7 float_dnw7 float_pw8 float_dnw8 float_pw9 float_dnw9 float_pw10 float_dnw10 vdd 0 trsw_core
xfloat_wells float_pw1 float_dnw1 float_pw2 float_dnw2 float_pw3 float_dnw3 float_pw4 float_dnw4 float_pw5 float_dnw5 float_pw6 float_dnw6 float_pw7 float_dnw7 float_pw8 float_dnw8 float_pw9 float_dnw9 float_pw10 float_dnw10 0 sw_wells
cfloat_tx float_tx_d float_tx_p 1n
vfloat_tx float_tx_d 0 dc 0 ac 1
cfloat_ant float_ant_p float_ant_d 1n
vfloat_ant float_ant_d 0 0
cfloat_ground_tx_n float_tx_n 0 1n
cfloat_ground_ant_n float_ant_n 0 1n
cfloat_ground_rx_p float_rx_p 0 1n
cfloat_ground_rx_n float_rx_n 0 1n

.control
set num_threads=1
ac lin 1 $&freq $&freq
let omega = 2*pi*frequency
let sch_coff_ff = imag(i(vsch_s))/omega*1e15
let ref_coff_ff = imag(i(vref_s))/omega*1e15
let leg_coff_ff = imag(i(vant))/omega*1e15
let leg_float_coff_ff = imag(i(vfloat_ant))/omega*1e15
let ref_wiring_ff = ref_coff_ff - sch_coff_ff
let leg_wiring_ff = leg_coff_ff - sch_coff_ff
let ref_wiring_share_pct = 100*ref_wiring_ff/ref_coff_ff
let leg_wiring_share_pct = 100*leg_wiring_ff/leg_coff_ff
let leg_wiring_pct = 100*leg_wiring_ff/leg_float_coff_ff
echo "sch_coff_ff = $&sch_coff_ff"
echo "ref_coff_ff = $&ref_coff_ff"
echo "leg_coff_ff = $&leg_coff_ff"
echo "ref_wiring_ff = $&ref_wiring_ff"
echo "leg_wiring_ff = $&leg_wiring_ff"
echo "ref_wiring_share_pct = $&ref_wiring_share_pct"
echo "leg_wiring_share_pct = $&leg_wiring_share_pct"
echo "leg_float_coff_ff = $&leg_float_coff_ff"
echo "leg_wiring_pct = $&leg_wiring_pct"
.endc

.end
