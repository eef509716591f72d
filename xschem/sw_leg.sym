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
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=S dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=CTL dir=in}
B 5 -42.5 57.5 -37.5 62.5 {name=PW dir=inout}
B 5 -12.5 57.5 -7.5 62.5 {name=DNW dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VDD dir=inout}
B 5 42.5 57.5 47.5 62.5 {name=VSS dir=inout}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 -40 40 -40 60 {}
L 4 -10 40 -10 60 {}
L 4 20 40 20 60 {}
L 4 45 40 45 60 {}
T {@symname} -40 -15 0 0 0.3 0.3 {}
T {@name} 20 -65 0 0 0.2 0.2 {}
T {D} -55 -5 0 0 0.15 0.15 {}
T {S} 45 -5 0 0 0.15 0.15 {}
T {CTL} 5 -38 0 0 0.15 0.15 {}
T {PW} -45 25 0 0 0.15 0.15 {}
T {DNW} -20 25 0 0 0.15 0.15 {}
T {VDD} 12 25 0 0 0.15 0.15 {}
T {VSS} 37 25 0 0 0.15 0.15 {}
