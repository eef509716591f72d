* h pads matched to 100 ohm differential for the sparam reader tests
* generates sp_tx.dat, sp_rx.dat and sp_att.dat in this folder: ngspice -b pads.cir
* the tx path loses 1.5 dB, the rx path 2.0 dB and the attenuated rx path 12 dB,
* and the path that is off is opened with 1 Tohm resistors at the antenna

.param losstx = 1.5
.param lossrx = 2.0
.param ktx = {pow(10, losstx / 20)}
.param krx = {pow(10, lossrx / 20)}
.param seriestx = {50 * (ktx - 1) / (ktx + 1)}
.param seriesrx = {50 * (krx - 1) / (krx + 1)}
.param acrosstx = {4 * 50 * ktx / (ktx * ktx - 1)}
.param acrossrx = {4 * 50 * krx / (krx * krx - 1)}
.param lossatt = 12.0
.param katt = {pow(10, lossatt / 20)}
.csparam seriesatt = {50 * (katt - 1) / (katt + 1)}
.csparam acrossatt = {4 * 50 * katt / (katt * katt - 1)}

v1 antp 0 dc 0 ac 1 portnum 1 z0 50
v2 antn 0 dc 0 ac 1 portnum 2 z0 50
v3 txp 0 dc 0 ac 1 portnum 3 z0 50
v4 txn 0 dc 0 ac 1 portnum 4 z0 50
v5 rxp 0 dc 0 ac 1 portnum 5 z0 50
v6 rxn 0 dc 0 ac 1 portnum 6 z0 50

* tx path
rtxp1 antp tmp {seriestx}
rtxp2 tmp txp {seriestx}
rtxn1 antn tmn {seriestx}
rtxn2 tmn txn {seriestx}
rtxa tmp tmn {acrosstx}

* rx path
rrxp1 antp rmp 1e12
rrxp2 rmp rxp {seriesrx}
rrxn1 antn rmn 1e12
rrxn2 rmn rxn {seriesrx}
rrxa rmp rmn {acrossrx}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 36 2.4g 5.9g
wrdata sp_tx.dat s_1_1 s_2_1 s_3_1 s_4_1 s_5_1 s_6_1 s_1_2 s_2_2 s_3_2 s_4_2 s_5_2 s_6_2 s_1_3 s_2_3 s_3_3 s_4_3 s_5_3 s_6_3 s_1_4 s_2_4 s_3_4 s_4_4 s_5_4 s_6_4 s_1_5 s_2_5 s_3_5 s_4_5 s_5_5 s_6_5 s_1_6 s_2_6 s_3_6 s_4_6 s_5_6 s_6_6

* rx mode
let series = @rrxp2[resistance]
alter rrxp1 = $&series
alter rrxn1 = $&series
alter rtxp1 = 1e12
alter rtxn1 = 1e12
sp lin 36 2.4g 5.9g
wrdata sp_rx.dat s_1_1 s_2_1 s_3_1 s_4_1 s_5_1 s_6_1 s_1_2 s_2_2 s_3_2 s_4_2 s_5_2 s_6_2 s_1_3 s_2_3 s_3_3 s_4_3 s_5_3 s_6_3 s_1_4 s_2_4 s_3_4 s_4_4 s_5_4 s_6_4 s_1_5 s_2_5 s_3_5 s_4_5 s_5_5 s_6_5 s_1_6 s_2_6 s_3_6 s_4_6 s_5_6 s_6_6
print @rrxp1[resistance] @rtxp1[resistance] @rrxa[resistance] @rtxa[resistance]

* attenuated rx mode
alter rrxp1 = $&seriesatt
alter rrxp2 = $&seriesatt
alter rrxn1 = $&seriesatt
alter rrxn2 = $&seriesatt
alter rrxa = $&acrossatt
sp lin 36 2.4g 5.9g
wrdata sp_att.dat s_1_1 s_2_1 s_3_1 s_4_1 s_5_1 s_6_1 s_1_2 s_2_2 s_3_2 s_4_2 s_5_2 s_6_2 s_1_3 s_2_3 s_3_3 s_4_3 s_5_3 s_6_3 s_1_4 s_2_4 s_3_4 s_4_4 s_5_4 s_6_4 s_1_5 s_2_5 s_3_5 s_4_5 s_5_5 s_6_5 s_1_6 s_2_6 s_3_6 s_4_6 s_5_6 s_6_6
.endc
.end
