* ideal capacitors in place of the kit's well diodes, 0.1 fF/um2 and 0.01 fF/um for the p-well
* and 0.05 fF/um2 and 0.02 fF/um for the deep n-well
.param vdd=1.8

.subckt sky130_fd_pr__model__parasitic__diode_pw2dn anode cathode area=1 perim=1
c1 anode cathode {area*1e-16 + perim*1e-17}
.ends sky130_fd_pr__model__parasitic__diode_pw2dn

.subckt sky130_fd_pr__model__parasitic__diode_ps2dn anode cathode area=1 perim=1
c1 anode cathode {area*5e-17 + perim*2e-17}
.ends sky130_fd_pr__model__parasitic__diode_ps2dn
