* analog part of notrsw: the core, its well diodes, the two gate drivers and the wire loads

.subckt trsw_rf ANTP ANTN TXP TXN RXP RXN TX_ON RX_ON VDD VSS

xcore antpc antnc txpc txnc rxpc rxnc GTX GRX pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 VDD VSS trsw_core
xwells pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 VSS sw_wells

* gate drivers
xdrvtx TX_ON GTX VDD VSS gate_drv
xdrvrx RX_ON GRX VDD VSS gate_drv

* wire-load estimates until the core is drawn, plain elements on purpose: a 3 um wide third-metal
* strap or bus about 60 um long per rf node, with its contacts, and the gate lines to the drivers
rantp ANTP antpc 1
rantn ANTN antnc 1
rtxp TXP txpc 1
rtxn TXN txnc 1
rrxp RXP rxpc 1
rrxn RXN rxnc 1
cantp antpc VSS 15f
cantn antnc VSS 15f
ctxp txpc VSS 10f
ctxn txnc VSS 10f
crxp rxpc VSS 10f
crxn rxnc VSS 10f
cgtx GTX VSS 5f
cgrx GRX VSS 5f

.ends trsw_rf
