.subckt trsw_rf ANTP ANTN TXP TXN RXP RXN TX_ON RX_ON ATT_ON SH_ON VDD VSS

xcore antp_core antn_core txp_core txn_core rxp_core rxn_core GTX GRX GATT GSH pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4
+ pw5 dnw5 pw6 dnw6 pw7 dnw7 pw8 dnw8 pw9 dnw9 pw10 dnw10 VDD VSS trsw_core
xpaths ANTP ANTN TXP TXN RXP RXN antp_core antn_core txp_core txn_core rxp_core rxn_core trsw_paths
xwells pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 pw5 dnw5 pw6 dnw6 pw7 dnw7 pw8 dnw8 pw9 dnw9 pw10 dnw10 VSS sw_wells

* gate drivers
xdrvtx TX_ON GTX VDD VSS gate_drv
xdrvrx RX_ON GRX VDD VSS gate_drv
xdrvatt ATT_ON GATT VDD VSS gate_drv
xdrvsh SH_ON GSH VDD VSS gate_drv

.ends trsw_rf
