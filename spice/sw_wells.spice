.subckt sw_wells PW1 DNW1 PW2 DNW2 PW3 DNW3 PW4 DNW4 PW5 DNW5 PW6 DNW6 PW7 DNW7 PW8 DNW8
+ PW9 DNW9 PW10 DNW10 VSS magic=1

* magic extracts no well diode but writes a linear capacitance over each well, so each pocket's
* diodes carry only the rest of the full kit diode at reverse bias vdd. a schematic core sets
* magic to zero and takes the full diodes.

* legs, a 19.05 x 8.2 um p-well in a 22.25 x 11.4 um n-well ring
xleg1 PW1 DNW1 VSS sw_pocket area_pw=156.21 perim_pw=54.5 area_dnw=253.65 perim_dnw=67.3 linear_pw={magic*20.683f} linear_dnw={magic*33.57f}
xleg2 PW2 DNW2 VSS sw_pocket area_pw=156.21 perim_pw=54.5 area_dnw=253.65 perim_dnw=67.3 linear_pw={magic*20.683f} linear_dnw={magic*33.57f}
xleg3 PW3 DNW3 VSS sw_pocket area_pw=156.21 perim_pw=54.5 area_dnw=253.65 perim_dnw=67.3 linear_pw={magic*20.683f} linear_dnw={magic*33.57f}
xleg4 PW4 DNW4 VSS sw_pocket area_pw=156.21 perim_pw=54.5 area_dnw=253.65 perim_dnw=67.3 linear_pw={magic*20.683f} linear_dnw={magic*33.57f}

* attenuator series switches, 10.41 x 8.2 um in 13.61 x 11.4 um
xseries5 PW5 DNW5 VSS sw_pocket area_pw=85.362 perim_pw=37.22 area_dnw=155.154 perim_dnw=50.02 linear_pw={magic*11.606f} linear_dnw={magic*20.767f}
xseries6 PW6 DNW6 VSS sw_pocket area_pw=85.362 perim_pw=37.22 area_dnw=155.154 perim_dnw=50.02 linear_pw={magic*11.606f} linear_dnw={magic*20.767f}

* attenuator inner shunts, 11.37 x 8.2 um in 14.57 x 11.4 um
xinner7 PW7 DNW7 VSS sw_pocket area_pw=93.234 perim_pw=39.14 area_dnw=166.098 perim_dnw=51.94 linear_pw={magic*12.614f} linear_dnw={magic*22.098f}
xinner8 PW8 DNW8 VSS sw_pocket area_pw=93.234 perim_pw=39.14 area_dnw=166.098 perim_dnw=51.94 linear_pw={magic*12.614f} linear_dnw={magic*22.098f}

* attenuator receive-end shunts, 5.61 x 8.2 um in 8.81 x 11.4 um
xouter9 PW9 DNW9 VSS sw_pocket area_pw=46.002 perim_pw=27.62 area_dnw=100.434 perim_dnw=40.42 linear_pw={magic*6.560f} linear_dnw={magic*13.998f}
xouter10 PW10 DNW10 VSS sw_pocket area_pw=46.002 perim_pw=27.62 area_dnw=100.434 perim_dnw=40.42 linear_pw={magic*6.560f} linear_dnw={magic*13.998f}

.ends sw_wells

.subckt sw_pocket PW DNW VSS area_pw=1 perim_pw=1 area_dnw=1 perim_dnw=1 linear_pw=0 linear_dnw=0

* full kit diodes at the model cards' 30 C reference
* ngspice sets subcircuit parameters before the temperature is known, so the junctions'
* temperature terms cannot enter the scale.
.param full_pw={sw_pw_dnw_cj*1e-12*area_pw/pwr(1 + vdd/0.58758, 0.33982)
+ + 3.743e-16*sw_func_pw_dnw_cj*perim_pw/pwr(1 + vdd/0.5348, 0.23357)}
.param full_dnw={sw_dnw_sub_cj*1e-12*area_dnw/pwr(1 + vdd/0.5348, 0.49)
+ + 8.1664e-16*sw_func_dnw_sub_cj*perim_dnw/pwr(1 + vdd/0.5348, 0.20024)}
.param scale_pw={max(0, 1 - linear_pw/full_pw)}
.param scale_dnw={max(0, 1 - linear_dnw/full_dnw)}

* p-well to deep n-well, substrate to deep n-well
xpw PW DNW sky130_fd_pr__model__parasitic__diode_pw2dn area={scale_pw*area_pw} perim={scale_pw*perim_pw}
xdnw VSS DNW sky130_fd_pr__model__parasitic__diode_ps2dn area={scale_dnw*area_dnw} perim={scale_dnw*perim_dnw}

.ends sw_pocket
