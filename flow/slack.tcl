# ==============================================================================
# slack.tcl -- worst setup and hold slack at one Liberty corner
# ==============================================================================

set results $::env(FLOW_RESULTS)
set derate  $::env(FLOW_DERATE)

# one corner loaded
read_liberty $::env(FLOW_LIBERTY)
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# on-chip variation on cells and nets, data and clock
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]
set sta_recovery_removal_checks_enabled 1

# paths kept beside the figures
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(FLOW_PATHS).max.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(FLOW_PATHS).min.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(FLOW_PATHS).electrical.rpt

puts "endpoints [llength [sta::endpoints]]"
# worst_slack_cmd answers in seconds
puts "setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
