* junction diodes of the four switch pockets, which the core's extraction leaves out
* areas and perimeters are floorplan estimates until the core is drawn:
* p-well 14.7 x 13.0 um (device 11.68 x 10 um plus a 1.5 um tap ring margin each side)
* deep n-well 17.7 x 16.0 um (p-well plus a 1.5 um n-well ring each side)

.subckt sw_wells PW1 DNW1 PW2 DNW2 PW3 DNW3 PW4 DNW4 VSS

* p-well to deep n-well
xpw1 PW1 DNW1 sky130_fd_pr__model__parasitic__diode_pw2dn area=191 perim=55.4
xpw2 PW2 DNW2 sky130_fd_pr__model__parasitic__diode_pw2dn area=191 perim=55.4
xpw3 PW3 DNW3 sky130_fd_pr__model__parasitic__diode_pw2dn area=191 perim=55.4
xpw4 PW4 DNW4 sky130_fd_pr__model__parasitic__diode_pw2dn area=191 perim=55.4

* substrate to deep n-well
xdnw1 VSS DNW1 sky130_fd_pr__model__parasitic__diode_ps2dn area=283 perim=67.4
xdnw2 VSS DNW2 sky130_fd_pr__model__parasitic__diode_ps2dn area=283 perim=67.4
xdnw3 VSS DNW3 sky130_fd_pr__model__parasitic__diode_ps2dn area=283 perim=67.4
xdnw4 VSS DNW4 sky130_fd_pr__model__parasitic__diode_ps2dn area=283 perim=67.4

.ends sw_wells
