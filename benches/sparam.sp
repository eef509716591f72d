notrsw six-port s-parameters, transmit, receive and attenuated receive modes

.include ../spice/trsw_rf.spice
.include ../spice/trsw_core.spice
.include ../build/layout/trsw_paths.spice

.param txmode=1 attmode=0

* supply and driver inputs, the inner shunts on in transmit and attenuated receive
vdd vdd 0 {vdd}
vtxon txon 0 {txmode*vdd}
vrxon rxon 0 {(1-txmode)*(1-attmode)*vdd}
vatton atton 0 {attmode*vdd}
vshon shon 0 {(txmode+attmode)*vdd}

xdut antp antn txp txn rxp rxn txon rxon atton shon vdd 0 trsw_rf

* ports behind fixture dc blocks
cblock_antp port_antp antp 1n
cblock_antn port_antn antn 1n
cblock_txp port_txp txp 1n
cblock_txn port_txn txn 1n
cblock_rxp port_rxp rxp 1n
cblock_rxn port_rxn rxn 1n
vport_antp port_antp 0 dc 0 ac 1 portnum 1 z0 50
vport_antn port_antn 0 dc 0 ac 1 portnum 2 z0 50
vport_txp port_txp 0 dc 0 ac 1 portnum 3 z0 50
vport_txn port_txn 0 dc 0 ac 1 portnum 4 z0 50
vport_rxp port_rxp 0 dc 0 ac 1 portnum 5 z0 50
vport_rxn port_rxn 0 dc 0 ac 1 portnum 6 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

sp lin 36 2.4e9 5.9e9 0
wrdata sp_tx.dat s_1_1 s_1_2 s_1_3 s_1_4 s_1_5 s_1_6 s_2_1 s_2_2 s_2_3 s_2_4 s_2_5 s_2_6 s_3_1 s_3_2 s_3_3 s_3_4 s_3_5 s_3_6 s_4_1 s_4_2 s_4_3 s_4_4 s_4_5 s_4_6 s_5_1 s_5_2 s_5_3 s_5_4 s_5_5 s_5_6 s_6_1 s_6_2 s_6_3 s_6_4 s_6_5 s_6_6

alterparam txmode=0
reset
sp lin 36 2.4e9 5.9e9 0
wrdata sp_rx.dat s_1_1 s_1_2 s_1_3 s_1_4 s_1_5 s_1_6 s_2_1 s_2_2 s_2_3 s_2_4 s_2_5 s_2_6 s_3_1 s_3_2 s_3_3 s_3_4 s_3_5 s_3_6 s_4_1 s_4_2 s_4_3 s_4_4 s_4_5 s_4_6 s_5_1 s_5_2 s_5_3 s_5_4 s_5_5 s_5_6 s_6_1 s_6_2 s_6_3 s_6_4 s_6_5 s_6_6

alterparam attmode=1
reset
sp lin 36 2.4e9 5.9e9 0
wrdata sp_att.dat s_1_1 s_1_2 s_1_3 s_1_4 s_1_5 s_1_6 s_2_1 s_2_2 s_2_3 s_2_4 s_2_5 s_2_6 s_3_1 s_3_2 s_3_3 s_3_4 s_3_5 s_3_6 s_4_1 s_4_2 s_4_3 s_4_4 s_4_5 s_4_6 s_5_1 s_5_2 s_5_3 s_5_4 s_5_5 s_5_6 s_6_1 s_6_2 s_6_3 s_6_4 s_6_5 s_6_6
.endc

.end
