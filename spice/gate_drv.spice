.subckt gate_drv IN OUT VDD VSS

* first stage, about 5 fF input
xmp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
* at ss it is a few hundred ohm against two 5 kohm gate resistors in parallel, so the edge at the
* resistors stays under 1 ns and the gate resistors alone set the gate slope.
xmp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends gate_drv
