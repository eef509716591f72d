notrsw one drawn switch leg, two-port s-parameters on and off

.include ../spice/trsw_core.spice
.include ../spice/sw_wells.spice
.include ../build/layout/trsw_paths.spice

.param gate=1

vdd vdd 0 {vdd}
vgtx gtx 0 {gate*vdd}
vgrx grx 0 0

* transmit P leg of the drawn core between ANTP and TXP, receive legs off
xcore antpc antnc txpc txnc rxpc rxnc gtx grx 0 0 pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 pw5 dnw5 pw6 dnw6 pw7 dnw7 pw8 dnw8 pw9 dnw9 pw10 dnw10 vdd 0 trsw_core
xpaths antp antn txp txn rxp rxn antpc antnc txpc txnc rxpc rxnc trsw_paths
xwells pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 pw5 dnw5 pw6 dnw6 pw7 dnw7 pw8 dnw8 pw9 dnw9 pw10 dnw10 0 sw_wells

* 50 ohm ports through fixture dc blocks
c1 p1 antp 1n
c2 p2 txp 1n
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50

* other rf nodes in 50 ohm
cblock_antn antn an1 1n
cblock_txn txn tn1 1n
cblock_rxp rxp rp1 1n
cblock_rxn rxn rn1 1n
rload_antn an1 0 50
rload_txn tn1 0 50
rload_rxp rp1 0 50
rload_rxn rn1 0 50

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
