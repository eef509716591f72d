.subckt notrsw ANTP ANTN TXP TXN RXP RXN TX RX SLEEP CLK RST_N VDD VSS

xseq CLK RST_N TX RX SLEEP tx_on rx_on VDD VSS trsw_seq
xrf ANTP ANTN TXP TXN RXP RXN tx_on rx_on VDD VSS trsw_rf

.ends notrsw
