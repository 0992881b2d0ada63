read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design stage_ctrl

set ::clock_tree_built 1
source $::env(SDC)
read_spef $::env(SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose

# a driver that the extraction missed is timed with no wire at all, so every
# one that drives a load is counted
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set missed {}
foreach line [split [sta::redirect_string_end] "\n"] {
  if {[string match " *" $line]} {
    lappend missed [string map {\\ {}} [string trim $line]]
  }
}
set loaded 0
foreach driver [get_pins * -hierarchical -filter "direction == output"] {
  set net [$driver net]
  if {$net eq "NULL" || [string map {\\ {}} [get_full_name $driver]] ni $missed} {
    continue
  }
  if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    puts "unannotated driver [get_full_name $driver]"
    incr loaded
  }
}
foreach port [get_ports * -filter "direction == input"] {
  if {[get_full_name $port] in $missed} {
    puts "unannotated driver [get_full_name $port]"
    incr loaded
  }
}
puts "unannotated loaded drivers $loaded"

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "worst setup slack [worst_slack -max] [sta::unit_scale_abbreviation time]s"
puts "worst hold slack [worst_slack -min] [sta::unit_scale_abbreviation time]s"
