.subckt trsw_core ANTP ANTN TXP TXN RXP RXN GTX GRX GATT GSH PW1 DNW1 PW2 DNW2 PW3 DNW3 PW4 DNW4
+ PW5 DNW5 PW6 DNW6 PW7 DNW7 PW8 DNW8 PW9 DNW9 PW10 DNW10 VDD VSS

* transmit legs
xtxp TXP ANTP GTX PW1 DNW1 VDD VSS sw_leg
xtxn TXN ANTN GTX PW2 DNW2 VDD VSS sw_leg

* receive legs
xrxp RXP ANTP GRX PW3 DNW3 VDD VSS sw_leg
xrxn RXN ANTN GRX PW4 DNW4 VDD VSS sw_leg

* attenuated receive path
xpad ANTP ANTN RXP RXN GATT GSH CENTRE PW5 DNW5 PW6 DNW6 PW7 DNW7 PW8 DNW8 PW9 DNW9 PW10 DNW10 VDD VSS att_pad

* bias on all six rf nodes and the pad's centre
xbias ANTP ANTN TXP TXN RXP RXN CENTRE VCM VDD VSS cm_bias

.ends trsw_core
