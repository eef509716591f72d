.subckt trsw_core ANTP ANTN TXP TXN RXP RXN GTX GRX PW1 DNW1 PW2 DNW2 PW3 DNW3 PW4 DNW4 VDD VSS

* transmit legs
xtxp TXP ANTP GTX PW1 DNW1 VDD VSS sw_leg
xtxn TXN ANTN GTX PW2 DNW2 VDD VSS sw_leg

* receive legs
xrxp RXP ANTP GRX PW3 DNW3 VDD VSS sw_leg
xrxn RXN ANTN GRX PW4 DNW4 VDD VSS sw_leg

* bias on all six rf nodes
xbias ANTP ANTN TXP TXN RXP RXN VCM VDD VSS cm_bias

.ends trsw_core
