# Wake sequencer figures at one corner

set results $::env(RESULTS_DIR)
set corner $::env(REPORT_CORNER)
set report [open $::env(REPORT_FILE) w]

# Load the final design at this corner alone
read_liberty $::env(REPORT_LIB)
read_db $results/6_final.odb
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Check the constraints before any slack is read
check_setup -verbose > $::env(REPORT_FILE).check_setup
set file [open $::env(REPORT_FILE).check_setup]
set warnings [llength [lsearch -all -inline -not [split [read $file] "\n"] {}]]
close $file
puts $report "corner $corner"
puts $report "setup_check_warnings $warnings"

# Write the worst slack over every path group, from seconds to ns
puts $report "setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts $report "hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $::env(REPORT_FILE).setup
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $::env(REPORT_FILE).hold

# Count the electrical rule violations
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORT_FILE).electrical
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"

# Count the antenna violations of the final routing
set antenna [check_antennas -report_file $::env(REPORT_FILE).antenna]
puts $report "antenna_violating_nets $antenna"
puts $report "end"
close $report
