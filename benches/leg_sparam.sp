notrsw one switch leg, two-port s-parameters on and off

.include ../spice/sw_wells.spice

.param gate=1

vdd vdd 0 {vdd}
vctl ctl 0 {gate*vdd}
xleg d s ctl pw dnw vdd 0 sw_leg
* the spare well pairs sit reverse-biased at the rails
xwells pw dnw 0 vdd 0 vdd 0 vdd 0 sw_wells linear_pw=0 linear_dnw=0
xbias s sa d da sb db vcm vdd 0 cm_bias

* 50 ohm ports through fixture dc blocks
c1 p1 s 1n
c2 p2 d 1n
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

sp lin 36 2.4e9 5.9e9 0
wrdata leg_on.dat s_1_1 s_1_2 s_2_1 s_2_2

alterparam gate=0
reset
sp lin 36 2.4e9 5.9e9 0
wrdata leg_off.dat s_1_1 s_1_2 s_2_1 s_2_2
.endc

.end
