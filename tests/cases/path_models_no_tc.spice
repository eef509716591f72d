* temperature coefficients in the kit's form, second via left out
.param   tc1rsn=  1.422E-03
.param   tc2rsn=  6.569e-7
.param   tc1rsp=   1.259e-3
.param   tc2rsp=   2.204e-6 
.param   tc1rsn_h=  1.405E-03
.param   tc2rsn_h=  4.233e-7
.param   tc1rsp_h=   1.369e-3
.param   tc2rsp_h=   1.476e-6
.param   tc1rsnw=  1.483e-3
.param   tc2rsnw=  7.824e-6
.param   tc1rsgpw= 8.100e-04
.param   tc2rsgpw= 7.840e-7
.param   tc1rsgpu= 8.916e-4
.param   tc2rsgpu= 8.443e-7
.param   tc1rl1=   6.045e-4
.param   tc2rl1=  -3.693e-7
.param   tc1sky130_fd_pr__res_generic_m1=   3.179e-3
.param   tc2sky130_fd_pr__res_generic_m1=   3.094e-7
.param   tc1sky130_fd_pr__res_generic_m2=   3.161e-3
.param   tc2sky130_fd_pr__res_generic_m2=  -7.272e-7
.param   tc1sky130_fd_pr__res_generic_m3=   3.424e-3
.param   tc2sky130_fd_pr__res_generic_m3=  -7.739e-7
.param   tc1sky130_fd_pr__res_generic_m4=   3.424e-3
.param   tc2sky130_fd_pr__res_generic_m4=  -7.739e-7
.param   tc1sky130_fd_pr__res_generic_m5=   3.500e-3
.param   tc2sky130_fd_pr__res_generic_m5=  -7.500e-7
.param   tc1rrdl=  3.930e-3
.param   tc2rrdl=  0.0
.param   tc1rcn=   2.254e-4
.param   tc2rcn=  -1.038e-6
.param   tc1rcp=   5.250e-4
.param   tc2rcp=   3.544e-6
.param   tc1rcgp=  1.249e-3
.param   tc2rcgp= -6.647e-6
.param   tc1rcl1=  1.067e-3
.param   tc2rcl1= -5.324e-6
.param   tc1rvia=  1.081e-3
.param   tc2rvia= -1.903e-7
.param   tc1rvia3= 2.366e-3
.param   tc2rvia3=-1.025e-5
.param   tc1rvia4= 1.77e-03
.param   tc2rvia4= -1.60e-07
.param   tc1rrdlcon=  3.930e-3
.param   tc2rrdlcon=  0.0
.param   tc1sky130_fd_pr__res_generic_pobody= 0.514e-3
.param   tc2sky130_fd_pr__res_generic_pobody= 0.122e-5
.param   tc1sky130_fd_pr__res_generic_poend=  0.0
.param   tc2sky130_fd_pr__res_generic_poend=  0.0
