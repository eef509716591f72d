v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {series switches, W 70 um in 14 fingers of 5 um, centre the pad's attenuation on the corner spread of their on-resistance (23 to 40 ohm)} 40 -900 0 0 0.2 0.2 {}
T {inner shunt switches, W 80 um in 16 fingers, as wide as the series switch, so that the shunt arm spreads no more than the series arm} 40 -875 0 0 0.2 0.2 {}
T {receive-end shunt switches, W 20 um: their 0.45 kohm arm hides the switch's spread} 40 -850 0 0 0.2 0.2 {}
T {series poly 32 ohm, inner shunt poly 8 ohm, receive-end poly 0.45 kohm: generic poly, 48 ohm/sq, wide for the +15 dBm current (about 1.1 mA rms per um of width in the inner shunt, 0.75 in the series arm)} 40 -825 0 0 0.2 0.2 {}
T {gate, p-well and deep n-well resistors 10 kohm each, high poly as in sw_leg; gate time constants of 0.4 to 1.5 ns, none longer than a leg's} 40 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=Mseriesp
L=0.15
W=70
nf=14
ad=11.55
as=13
pd=74.62
ps=85.2
nrd="'0.08 / 70'"
nrs="'0.08 / 70'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 -630 0 1 {name=l1 sig_type=std_logic lab=ANTP}
C {lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=gseriesp}
C {lab_pin.sym} 220 -570 0 1 {name=l3 sig_type=std_logic lab=midp}
C {lab_pin.sym} 220 -600 0 1 {name=l4 sig_type=std_logic lab=PWSERIESP}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=Minnerp
L=0.15
W=80
nf=16
ad=13.2
as=14.65
pd=85.28
ps=95.86
nrd="'0.08 / 80'"
nrs="'0.08 / 80'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -630 0 1 {name=l5 sig_type=std_logic lab=midp}
C {lab_pin.sym} 380 -600 0 0 {name=l6 sig_type=std_logic lab=ginnerp}
C {lab_pin.sym} 420 -570 0 1 {name=l7 sig_type=std_logic lab=innerp}
C {lab_pin.sym} 420 -600 0 1 {name=l8 sig_type=std_logic lab=PWINNERP}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=Mouterp
L=0.15
W=20
nf=4
ad=3.3
as=4.75
pd=21.32
ps=31.9
nrd="'0.08 / 20'"
nrs="'0.08 / 20'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 -630 0 1 {name=l9 sig_type=std_logic lab=RXP}
C {lab_pin.sym} 580 -600 0 0 {name=l10 sig_type=std_logic lab=gouterp}
C {lab_pin.sym} 620 -570 0 1 {name=l11 sig_type=std_logic lab=outerp}
C {lab_pin.sym} 620 -600 0 1 {name=l12 sig_type=std_logic lab=PWOUTERP}
C {sky130_fd_pr/res_generic_po.sym} 800 -600 0 0 {name=Rseriesp
W=6
L=4
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -630 0 0 {name=l13 sig_type=std_logic lab=midp}
C {lab_pin.sym} 800 -570 0 0 {name=l14 sig_type=std_logic lab=RXP}
C {sky130_fd_pr/res_generic_po.sym} 900 -600 0 0 {name=Rinnerp
W=12
L=2
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -630 0 0 {name=l15 sig_type=std_logic lab=innerp}
C {lab_pin.sym} 900 -570 0 0 {name=l16 sig_type=std_logic lab=CENTRE}
C {sky130_fd_pr/res_generic_po.sym} 1000 -600 0 0 {name=Routerp
W=1
L=8.8
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -630 0 0 {name=l17 sig_type=std_logic lab=outerp}
C {lab_pin.sym} 1000 -570 0 0 {name=l18 sig_type=std_logic lab=CENTRE}
C {sky130_fd_pr/res_high_po.sym} 1150 -600 0 0 {name=Rgseriesp
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1150 -630 0 0 {name=l19 sig_type=std_logic lab=gseriesp}
C {lab_pin.sym} 1150 -570 0 0 {name=l20 sig_type=std_logic lab=GATT}
C {lab_pin.sym} 1130 -600 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1250 -600 0 0 {name=Rginnerp
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1250 -630 0 0 {name=l22 sig_type=std_logic lab=ginnerp}
C {lab_pin.sym} 1250 -570 0 0 {name=l23 sig_type=std_logic lab=GSH}
C {lab_pin.sym} 1230 -600 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1350 -600 0 0 {name=Rgouterp
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1350 -630 0 0 {name=l25 sig_type=std_logic lab=gouterp}
C {lab_pin.sym} 1350 -570 0 0 {name=l26 sig_type=std_logic lab=GATT}
C {lab_pin.sym} 1330 -600 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -600 0 0 {name=Rpwseriesp
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -630 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -570 0 0 {name=l29 sig_type=std_logic lab=PWSERIESP}
C {lab_pin.sym} 1480 -600 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -450 0 0 {name=Rdnwseriesp
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -480 0 0 {name=l31 sig_type=std_logic lab=DNWSERIESP}
C {lab_pin.sym} 1500 -420 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -450 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 -600 0 0 {name=Rpwinnerp
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -630 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -570 0 0 {name=l35 sig_type=std_logic lab=PWINNERP}
C {lab_pin.sym} 1580 -600 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 -450 0 0 {name=Rdnwinnerp
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -480 0 0 {name=l37 sig_type=std_logic lab=DNWINNERP}
C {lab_pin.sym} 1600 -420 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -450 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -600 0 0 {name=Rpwouterp
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -630 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -570 0 0 {name=l41 sig_type=std_logic lab=PWOUTERP}
C {lab_pin.sym} 1680 -600 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -450 0 0 {name=Rdnwouterp
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -480 0 0 {name=l43 sig_type=std_logic lab=DNWOUTERP}
C {lab_pin.sym} 1700 -420 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -450 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=Mseriesn
L=0.15
W=70
nf=14
ad=11.55
as=13
pd=74.62
ps=85.2
nrd="'0.08 / 70'"
nrs="'0.08 / 70'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 -280 0 1 {name=l46 sig_type=std_logic lab=ANTN}
C {lab_pin.sym} 180 -250 0 0 {name=l47 sig_type=std_logic lab=gseriesn}
C {lab_pin.sym} 220 -220 0 1 {name=l48 sig_type=std_logic lab=midn}
C {lab_pin.sym} 220 -250 0 1 {name=l49 sig_type=std_logic lab=PWSERIESN}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=Minnern
L=0.15
W=80
nf=16
ad=13.2
as=14.65
pd=85.28
ps=95.86
nrd="'0.08 / 80'"
nrs="'0.08 / 80'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -280 0 1 {name=l50 sig_type=std_logic lab=midn}
C {lab_pin.sym} 380 -250 0 0 {name=l51 sig_type=std_logic lab=ginnern}
C {lab_pin.sym} 420 -220 0 1 {name=l52 sig_type=std_logic lab=innern}
C {lab_pin.sym} 420 -250 0 1 {name=l53 sig_type=std_logic lab=PWINNERN}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=Moutern
L=0.15
W=20
nf=4
ad=3.3
as=4.75
pd=21.32
ps=31.9
nrd="'0.08 / 20'"
nrs="'0.08 / 20'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 -280 0 1 {name=l54 sig_type=std_logic lab=RXN}
C {lab_pin.sym} 580 -250 0 0 {name=l55 sig_type=std_logic lab=goutern}
C {lab_pin.sym} 620 -220 0 1 {name=l56 sig_type=std_logic lab=outern}
C {lab_pin.sym} 620 -250 0 1 {name=l57 sig_type=std_logic lab=PWOUTERN}
C {sky130_fd_pr/res_generic_po.sym} 800 -250 0 0 {name=Rseriesn
W=6
L=4
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -280 0 0 {name=l58 sig_type=std_logic lab=midn}
C {lab_pin.sym} 800 -220 0 0 {name=l59 sig_type=std_logic lab=RXN}
C {sky130_fd_pr/res_generic_po.sym} 900 -250 0 0 {name=Rinnern
W=12
L=2
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -280 0 0 {name=l60 sig_type=std_logic lab=innern}
C {lab_pin.sym} 900 -220 0 0 {name=l61 sig_type=std_logic lab=CENTRE}
C {sky130_fd_pr/res_generic_po.sym} 1000 -250 0 0 {name=Routern
W=1
L=8.8
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -280 0 0 {name=l62 sig_type=std_logic lab=outern}
C {lab_pin.sym} 1000 -220 0 0 {name=l63 sig_type=std_logic lab=CENTRE}
C {sky130_fd_pr/res_high_po.sym} 1150 -250 0 0 {name=Rgseriesn
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1150 -280 0 0 {name=l64 sig_type=std_logic lab=gseriesn}
C {lab_pin.sym} 1150 -220 0 0 {name=l65 sig_type=std_logic lab=GATT}
C {lab_pin.sym} 1130 -250 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1250 -250 0 0 {name=Rginnern
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1250 -280 0 0 {name=l67 sig_type=std_logic lab=ginnern}
C {lab_pin.sym} 1250 -220 0 0 {name=l68 sig_type=std_logic lab=GSH}
C {lab_pin.sym} 1230 -250 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1350 -250 0 0 {name=Rgoutern
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1350 -280 0 0 {name=l70 sig_type=std_logic lab=goutern}
C {lab_pin.sym} 1350 -220 0 0 {name=l71 sig_type=std_logic lab=GATT}
C {lab_pin.sym} 1330 -250 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -250 0 0 {name=Rpwseriesn
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -280 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -220 0 0 {name=l74 sig_type=std_logic lab=PWSERIESN}
C {lab_pin.sym} 1480 -250 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -100 0 0 {name=Rdnwseriesn
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -130 0 0 {name=l76 sig_type=std_logic lab=DNWSERIESN}
C {lab_pin.sym} 1500 -70 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 -250 0 0 {name=Rpwinnern
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -280 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -220 0 0 {name=l80 sig_type=std_logic lab=PWINNERN}
C {lab_pin.sym} 1580 -250 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 -100 0 0 {name=Rdnwinnern
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -130 0 0 {name=l82 sig_type=std_logic lab=DNWINNERN}
C {lab_pin.sym} 1600 -70 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -250 0 0 {name=Rpwoutern
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -280 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -220 0 0 {name=l86 sig_type=std_logic lab=PWOUTERN}
C {lab_pin.sym} 1680 -250 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -100 0 0 {name=Rdnwoutern
W=0.35
L=9.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -130 0 0 {name=l88 sig_type=std_logic lab=DNWOUTERN}
C {lab_pin.sym} 1700 -70 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -100 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {iopin.sym} 80 -200 0 0 {name=p1 lab=ANTP}
C {iopin.sym} 80 -180 0 0 {name=p2 lab=ANTN}
C {iopin.sym} 80 -160 0 0 {name=p3 lab=RXP}
C {iopin.sym} 80 -140 0 0 {name=p4 lab=RXN}
C {ipin.sym} 80 -120 0 0 {name=p5 lab=GATT}
C {ipin.sym} 80 -100 0 0 {name=p6 lab=GSH}
C {iopin.sym} 80 -80 0 0 {name=p7 lab=CENTRE}
C {iopin.sym} 80 -60 0 0 {name=p8 lab=PWSERIESP}
C {iopin.sym} 80 -40 0 0 {name=p9 lab=DNWSERIESP}
C {iopin.sym} 80 -20 0 0 {name=p10 lab=PWSERIESN}
C {iopin.sym} 80 0 0 0 {name=p11 lab=DNWSERIESN}
C {iopin.sym} 80 20 0 0 {name=p12 lab=PWINNERP}
C {iopin.sym} 80 40 0 0 {name=p13 lab=DNWINNERP}
C {iopin.sym} 80 60 0 0 {name=p14 lab=PWINNERN}
C {iopin.sym} 80 80 0 0 {name=p15 lab=DNWINNERN}
C {iopin.sym} 80 100 0 0 {name=p16 lab=PWOUTERP}
C {iopin.sym} 80 120 0 0 {name=p17 lab=DNWOUTERP}
C {iopin.sym} 80 140 0 0 {name=p18 lab=PWOUTERN}
C {iopin.sym} 80 160 0 0 {name=p19 lab=DNWOUTERN}
C {iopin.sym} 80 180 0 0 {name=p20 lab=VDD}
C {iopin.sym} 80 200 0 0 {name=p21 lab=VSS}
