.subckt notrsw ANTP ANTN TXP TXN RXP RXN TX RX ATT SLEEP CLK RST_N PA_EN VDD VSS

xseq CLK RST_N TX RX ATT SLEEP tx_on rx_on att_on sh_on PA_EN VDD VSS trsw_seq
xrf ANTP ANTN TXP TXN RXP RXN tx_on rx_on att_on sh_on VDD VSS trsw_rf

.ends notrsw
