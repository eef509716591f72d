.subckt sw_wells PW1 DNW1 PW2 DNW2 PW3 DNW3 PW4 DNW4 VSS linear_pw=20.683f linear_dnw=33.57f

* magic extracts no well diode but writes a linear capacitance over each well (linear_pw, linear_dnw),
* so each diode is scaled to carry only the rest of the full kit diode at reverse bias vdd.
* a schematic leg sets both to zero.

* drawn pocket, a 19.05 x 8.2 um p-well in a 22.25 x 11.4 um n-well ring
.param area_pw=156.21 perim_pw=54.5 area_dnw=253.65 perim_dnw=67.3

* full kit diodes at the model cards' 30 C reference
* ngspice sets subcircuit parameters before the temperature is known, so the junctions'
* temperature terms cannot enter the scale.
.param full_pw={sw_pw_dnw_cj*1e-12*area_pw/pwr(1 + vdd/0.58758, 0.33982)
+ + 3.743e-16*sw_func_pw_dnw_cj*perim_pw/pwr(1 + vdd/0.5348, 0.23357)}
.param full_dnw={sw_dnw_sub_cj*1e-12*area_dnw/pwr(1 + vdd/0.5348, 0.49)
+ + 8.1664e-16*sw_func_dnw_sub_cj*perim_dnw/pwr(1 + vdd/0.5348, 0.20024)}
.param scale_pw={max(0, 1 - linear_pw/full_pw)}
.param scale_dnw={max(0, 1 - linear_dnw/full_dnw)}

* p-well to deep n-well
xpw1 PW1 DNW1 sky130_fd_pr__model__parasitic__diode_pw2dn area={scale_pw*area_pw} perim={scale_pw*perim_pw}
xpw2 PW2 DNW2 sky130_fd_pr__model__parasitic__diode_pw2dn area={scale_pw*area_pw} perim={scale_pw*perim_pw}
xpw3 PW3 DNW3 sky130_fd_pr__model__parasitic__diode_pw2dn area={scale_pw*area_pw} perim={scale_pw*perim_pw}
xpw4 PW4 DNW4 sky130_fd_pr__model__parasitic__diode_pw2dn area={scale_pw*area_pw} perim={scale_pw*perim_pw}

* substrate to deep n-well
xdnw1 VSS DNW1 sky130_fd_pr__model__parasitic__diode_ps2dn area={scale_dnw*area_dnw} perim={scale_dnw*perim_dnw}
xdnw2 VSS DNW2 sky130_fd_pr__model__parasitic__diode_ps2dn area={scale_dnw*area_dnw} perim={scale_dnw*perim_dnw}
xdnw3 VSS DNW3 sky130_fd_pr__model__parasitic__diode_ps2dn area={scale_dnw*area_dnw} perim={scale_dnw*perim_dnw}
xdnw4 VSS DNW4 sky130_fd_pr__model__parasitic__diode_ps2dn area={scale_dnw*area_dnw} perim={scale_dnw*perim_dnw}

.ends sw_wells
