# Routed timing at one library corner

set results $::env(FLOW_RESULTS)

# design at one corner, with the routed parasitics
read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design fe_sequencer
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every driver that has loads must carry parasitics. A driver with no net, such
# as a tree builder's dummy load, is left out.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net ne "" && [llength [get_pins -quiet -of_objects $net]] > 1} {
    puts "unannotated driver $name"
    incr unannotated
  }
}

# constraint problems
sta::redirect_string_begin
check_setup -verbose
set setup_check [sta::redirect_string_end]
puts -nonewline $setup_check
set constraint_problems 0
foreach line [split $setup_check "\n"] {
  if {[regexp {^Warning: There (?:is|are) (\d+)} $line -> count]} {
    incr constraint_problems $count
  }
}

# worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance fanout}
report_check_types -max_slew -max_capacitance -violators

puts "unannotated_drivers = $unannotated"
puts "constraint_problems = $constraint_problems"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"
