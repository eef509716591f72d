yosys -import

if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $liberty]} {
  error "synth_seq: liberty not found: $liberty"
}

read_liberty -lib $liberty
read_slang rtl/trsw_seq.sv
hierarchy -check -top trsw_seq
synth -flatten -top trsw_seq

# map to kit cells
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
hierarchy -top trsw_seq -purge_lib

check -assert -noinit

file mkdir build/synth
tee -q -o build/synth/trsw_seq.stat stat -liberty $liberty
write_json build/synth/trsw_seq.json
write_verilog -noattr build/synth/trsw_seq.v
