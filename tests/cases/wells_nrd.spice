* extracted core in magic's form, with one finger given its own source resistance on a continued line
.subckt trsw_core ANTP ANTN TXP TXN RXP RXN GTX GRX PW1 DNW1 PW2 DNW2 PW3 DNW3 PW4 DNW4 VDD VSS
X0 ANTP xtxp_g TXP PW1 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 xrxp_g GRX VSS sky130_fd_pr__res_high_po_0p35 l=4.06
X2 TXP xtxp_g ANTP PW1 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33
+ as=0.825 ps=5.33 w=5 l=0.15 nrs = 0.028
X3 vcm VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=25
C0 PW1 DNW1 20.683f
C1 DNW1 VSS 33.406f
.ends trsw_core
