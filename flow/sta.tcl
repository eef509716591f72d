foreach name {FLOW_CORNER FLOW_LIB FLOW_RESULTS FLOW_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "sta.tcl: $name is not set"
  }
}
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
puts "corner $::env(FLOW_CORNER) liberty $::env(FLOW_LIB)"

# output pins with no load have no wire in the spef, so they are all the unannotated drivers may be
set unloaded 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getIoType] ne "OUTPUT" || [$iterm getSigType] ne "SIGNAL"} {
      continue
    }
    set net [$iterm getNet]
    set loads 0
    if {$net ne "NULL"} {
      foreach other [$net getITerms] {
        if {[$other getIoType] eq "INPUT"} { incr loads }
      }
      foreach bterm [$net getBTerms] {
        if {[$bterm getIoType] eq "OUTPUT"} { incr loads }
      }
    }
    if {$loads == 0} { incr unloaded }
  }
}
puts "drivers without loads: $unloaded"
report_parasitic_annotation

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas
