# one Liberty corner a session, as sign-off times it, on the routed block and its own extraction
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "liberty [file tail $::env(FLOW_LIBERTY)]"
puts $report "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
# every check of check_setup, as a list to count
set problems [sta::check_timing_cmd 1 1 1 1 1 1 1]
puts $report "timing_check_problems [llength $problems]"
puts $report "antenna_violations [check_antennas]"
foreach problem $problems {
  puts $report [join $problem "\n  "]
}
close $report

report_checks -path_delay max -fields {slew cap input_pins} -digits 3 >> $::env(FLOW_REPORT)
report_checks -path_delay min -fields {slew cap input_pins} -digits 3 >> $::env(FLOW_REPORT)
