.subckt trsw_rf ANTP ANTN TXP TXN RXP RXN TX_ON RX_ON VDD VSS

xcore antpc antnc txpc txnc rxpc rxnc GTX GRX pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 VDD VSS trsw_core
xpaths ANTP ANTN TXP TXN RXP RXN antpc antnc txpc txnc rxpc rxnc trsw_paths
xwells pw1 dnw1 pw2 dnw2 pw3 dnw3 pw4 dnw4 VSS sw_wells

* gate drivers
xdrvtx TX_ON GTX VDD VSS gate_drv
xdrvrx RX_ON GRX VDD VSS gate_drv

.ends trsw_rf
