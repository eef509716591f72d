v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {switch, W 160 um from the one-leg runs at ss} 40 -560 0 0 0.3 0.3 {}
T {diffusion at contacted width} 40 -530 0 0 0.2 0.2 {}
T {5 um fingers keep the first-metal combs short, so drain and source metal face each other over 1 um of each finger.} 40 -505 0 0 0.2 0.2 {}
T {gate resistor, 1.5 ns RC} 40 -480 0 0 0.2 0.2 {}
T {well resistors, 10 kohm each} 40 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -300 0 0 {name=M1
L=0.15
W=160
nf=32
ad=26.4
as=27.85
pd=170.56
ps=181.14
nrd="'0.08 / 160'"
nrs="'0.08 / 160'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 -300 0 0 {name=l12 sig_type=std_logic lab=G}
C {lab_pin.sym} 300 -300 0 1 {name=l13 sig_type=std_logic lab=G}
C {lab_pin.sym} 400 -330 0 1 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} 400 -270 0 1 {name=l2 sig_type=std_logic lab=S}
C {lab_pin.sym} 400 -300 0 1 {name=l3 sig_type=std_logic lab=PW}
C {sky130_fd_pr/res_high_po.sym} 300 -330 0 0 {name=R1
W=0.35
L=4.06
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -360 0 0 {name=l4 sig_type=std_logic lab=CTL}
C {lab_pin.sym} 280 -330 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -330 0 0 {name=R2
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -360 0 0 {name=l6 sig_type=std_logic lab=PW}
C {lab_pin.sym} 600 -300 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -330 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 760 -330 0 0 {name=R3
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 760 -360 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -300 0 0 {name=l10 sig_type=std_logic lab=DNW}
C {lab_pin.sym} 740 -330 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {iopin.sym} 80 -200 0 0 {name=p1 lab=D}
C {iopin.sym} 80 -180 0 0 {name=p2 lab=S}
C {ipin.sym} 80 -160 0 0 {name=p3 lab=CTL}
C {iopin.sym} 80 -140 0 0 {name=p4 lab=PW}
C {iopin.sym} 80 -120 0 0 {name=p5 lab=DNW}
C {iopin.sym} 80 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} 80 -80 0 0 {name=p7 lab=VSS}
