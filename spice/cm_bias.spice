* every resistor is the same 20 kohm res_high_po unit (w 0.35 um, l 19.13 um), so the divider
* ratio rests on matching and not on the sheet resistance

.subckt cm_bias ANTP ANTN TXP TXN RXP RXN VCM VDD VSS

* divider, 7 units over 3: vcm = 0.30 vdd, 200 kohm in all, 9 uA at 1.8 V
* 0.30 rather than the first plan's 0.36 from the one-leg runs at ff, 85 C, 1.62 V (design review R3)
xtop1 VDD t1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop7 t6 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xbot1 VCM b1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xbot2 b1 b2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xbot3 b2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.13

* decap, 4 x 1.25 pF: with the divider's 42 kohm, vcm settles in 0.2 us
xdecap1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecap2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecap3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecap4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* feeds to the rf nodes, 20 kohm each: 400 times the port impedance, so they load no port
xfeed1 VCM ANTP VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xfeed2 VCM ANTN VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xfeed3 VCM TXP VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xfeed4 VCM TXN VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xfeed5 VCM RXP VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xfeed6 VCM RXN VSS sky130_fd_pr__res_high_po w=0.35 l=19.13

.ends cm_bias
