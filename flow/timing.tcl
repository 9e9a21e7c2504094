# One corner a session, as at sign-off: several corners in one session mix clock latencies.
set corner $::env(TIMING_CORNER)
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
# Loads set by the SDC reach the delays only once the parasitics are read again.
read_spef $::env(TIMING_SPEF)

sta::redirect_string_begin
set clean [check_setup -verbose]
set issues [sta::redirect_string_end]
puts $issues
set issue_count [regexp -all -line {^Warning} $issues]
if {!$clean && $issue_count == 0} {
  set issue_count 1
}

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# LAYOUT
set antenna_nets [check_antennas]

set unrouted 0
set cells 0
set block [ord::get_db_block]
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE" && ![string match *decap* [$master getName]]} {
    incr cells
  }
}

# FIGURES
proc slack_ns {side} {
  return [sta::time_sta_ui [sta::worst_slack_cmd $side]]
}
puts [format "setup_%s_ns = %.4f" $corner [slack_ns max]]
puts [format "hold_%s_ns = %.4f" $corner [slack_ns min]]
puts "constraint_issues = $issue_count"
puts "antenna = $antenna_nets"
puts "unrouted = $unrouted"
puts "cells = $cells"
