.subckt nfet_ref D G S B
xm1 D G S B sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=32 ad=26.4 as=27.85 pd=170.56 ps=181.14
.ends nfet_ref
