yosys -import

if {[llength $argv] != 2} {
  error "netlist.tcl: usage: yosys -c flow/netlist.tcl -- FINAL_V JSON"
}
lassign $argv final json

if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
set kit $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set stubs $kit/verilog/sky130_fd_sc_hd__blackbox.v
foreach file [list $liberty $stubs $final] {
  if {![file exists $file]} {
    error "netlist.tcl: not found: $file"
  }
}

read_liberty -lib $liberty
# taps and fill have no liberty view: their port-less stubs from the kit verilog
read_verilog -lib -nooverwrite $stubs
read_verilog $final
hierarchy -check -top trsw_seq -purge_lib
check -assert -noinit
write_json $json
