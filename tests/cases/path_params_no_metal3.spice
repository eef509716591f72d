* nominal resistor parameters in the kit's form, third metal left out
.param sw_rl1 = {12.3+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m1_rs = {0.124+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m2_rs = {0.124+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_rcl1 = {9.3+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.39,1))
.param sw_rcvia = {4.5+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.26,1))
.param sw_rcvia2 = {3.41+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.21,1))
.param sw_rcvia3 = {3.41+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.21,1))
