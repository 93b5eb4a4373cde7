# ==============================================================================
# check_logic_limits.tcl  Slew, load and fanout of the mapped logic
# ==============================================================================

source [file join [file dirname [info script]] logic_corners.tcl]

read_verilog $::env(NETLIST)
link_design riesine_logic
constrain_logic

foreach corner {typical slow fast} {
  puts "corner $corner"
  report_check_types -max_slew -max_capacitance -max_fanout -violators -corner $corner
}

# Counts over all three corners
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
