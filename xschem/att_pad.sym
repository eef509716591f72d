v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 220 80 220 {}
L 4 -80 -20 -80 220 {}
L 4 80 -20 80 220 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ANTP dir=inout}
L 4 -100 0 -80 0 {}
T {ANTP} -75 -5 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ANTN dir=inout}
L 4 -100 20 -80 20 {}
T {ANTN} -75 15 0 0 0.12 0.12 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RXP dir=inout}
L 4 -100 40 -80 40 {}
T {RXP} -75 35 0 0 0.12 0.12 {}
B 5 -102.5 57.5 -97.5 62.5 {name=RXN dir=inout}
L 4 -100 60 -80 60 {}
T {RXN} -75 55 0 0 0.12 0.12 {}
B 5 -102.5 77.5 -97.5 82.5 {name=GATT dir=in}
L 4 -100 80 -80 80 {}
T {GATT} -75 75 0 0 0.12 0.12 {}
B 5 -102.5 97.5 -97.5 102.5 {name=GSH dir=in}
L 4 -100 100 -80 100 {}
T {GSH} -75 95 0 0 0.12 0.12 {}
B 5 -102.5 117.5 -97.5 122.5 {name=CENTRE dir=inout}
L 4 -100 120 -80 120 {}
T {CENTRE} -75 115 0 0 0.12 0.12 {}
B 5 -102.5 137.5 -97.5 142.5 {name=PWSERIESP dir=inout}
L 4 -100 140 -80 140 {}
T {PWSERIESP} -75 135 0 0 0.12 0.12 {}
B 5 -102.5 157.5 -97.5 162.5 {name=DNWSERIESP dir=inout}
L 4 -100 160 -80 160 {}
T {DNWSERIESP} -75 155 0 0 0.12 0.12 {}
B 5 -102.5 177.5 -97.5 182.5 {name=PWSERIESN dir=inout}
L 4 -100 180 -80 180 {}
T {PWSERIESN} -75 175 0 0 0.12 0.12 {}
B 5 -102.5 197.5 -97.5 202.5 {name=DNWSERIESN dir=inout}
L 4 -100 200 -80 200 {}
T {DNWSERIESN} -75 195 0 0 0.12 0.12 {}
B 5 97.5 -2.5 102.5 2.5 {name=PWINNERP dir=inout}
L 4 80 0 100 0 {}
T {PWINNERP} 75 -5 0 1 0.12 0.12 {}
B 5 97.5 17.5 102.5 22.5 {name=DNWINNERP dir=inout}
L 4 80 20 100 20 {}
T {DNWINNERP} 75 15 0 1 0.12 0.12 {}
B 5 97.5 37.5 102.5 42.5 {name=PWINNERN dir=inout}
L 4 80 40 100 40 {}
T {PWINNERN} 75 35 0 1 0.12 0.12 {}
B 5 97.5 57.5 102.5 62.5 {name=DNWINNERN dir=inout}
L 4 80 60 100 60 {}
T {DNWINNERN} 75 55 0 1 0.12 0.12 {}
B 5 97.5 77.5 102.5 82.5 {name=PWOUTERP dir=inout}
L 4 80 80 100 80 {}
T {PWOUTERP} 75 75 0 1 0.12 0.12 {}
B 5 97.5 97.5 102.5 102.5 {name=DNWOUTERP dir=inout}
L 4 80 100 100 100 {}
T {DNWOUTERP} 75 95 0 1 0.12 0.12 {}
B 5 97.5 117.5 102.5 122.5 {name=PWOUTERN dir=inout}
L 4 80 120 100 120 {}
T {PWOUTERN} 75 115 0 1 0.12 0.12 {}
B 5 97.5 137.5 102.5 142.5 {name=DNWOUTERN dir=inout}
L 4 80 140 100 140 {}
T {DNWOUTERN} 75 135 0 1 0.12 0.12 {}
B 5 97.5 157.5 102.5 162.5 {name=VDD dir=inout}
L 4 80 160 100 160 {}
T {VDD} 75 155 0 1 0.12 0.12 {}
B 5 97.5 177.5 102.5 182.5 {name=VSS dir=inout}
L 4 80 180 100 180 {}
T {VSS} 75 175 0 1 0.12 0.12 {}
T {@symname} -30 -45 0 0 0.3 0.3 {}
T {@name} 40 -45 0 0 0.2 0.2 {}
