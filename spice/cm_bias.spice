.subckt cm_bias ANTP ANTN TXP TXN RXP RXN CENTRE VCM VDD VSS

* divider, 8 units over 3
* every resistor is the same 20 kohm unit, so the ratio rests on matching and not on the sheet
* resistance. 3/11 vdd lowers the peak across an off gate, against 0.30 vdd, when a signal arrives
* at an antenna that no path terminates (sleep, off and the gaps); it does not hold 1.98 V there at
* +15 dBm and 1.98 V supply once the antenna's mean has shifted. it is below the 0.30 vdd at which
* one leg's +17 dBm run at ff, 85 C, 1.62 V kept 0.1 V of margin to the off leg's threshold, but
* the transmit path's compression there still falls, since the on legs gain overdrive.
xtop1 VDD t1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop7 t6 t7 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xtop8 t7 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xbottom1 VCM b1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xbottom2 b1 b2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xbottom3 b2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.13

* decap, 4 x 1.25 pF
xdecap1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecap2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecap3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecap4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* feeds to the rf nodes
xfeed1 VCM ANTP VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xfeed2 VCM ANTN VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xfeed3 VCM TXP VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xfeed4 VCM TXN VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xfeed5 VCM RXP VSS sky130_fd_pr__res_high_po w=0.35 l=19.13
xfeed6 VCM RXN VSS sky130_fd_pr__res_high_po w=0.35 l=19.13

* the attenuator's centre is a virtual ground only for the differential signal, so it takes its
* dc level from a feed of its own
xfeed7 VCM CENTRE VSS sky130_fd_pr__res_high_po w=0.35 l=19.13

.ends cm_bias
