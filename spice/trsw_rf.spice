.subckt trsw_rf ANTP ANTN TXP TXN RXP RXN TX_ON RX_ON VDD VSS

xcore antp_core antn_core txp_core txn_core rxp_core rxn_core GTX GRX pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 VDD VSS trsw_core
xpaths ANTP ANTN TXP TXN RXP RXN antp_core antn_core txp_core txn_core rxp_core rxn_core trsw_paths
xwells pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 VSS sw_wells

* gate drivers
xdrvtx TX_ON GTX VDD VSS gate_drv
xdrvrx RX_ON GRX VDD VSS gate_drv

.ends trsw_rf
