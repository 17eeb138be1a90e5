# SESSION
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_spef $::env(FLOW_SPEF)

# The SDC is read after the parasitics, because its port budgets measure the routed tree.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# CHECKS
puts "== check_setup"
check_setup -verbose

puts "== setup"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "== hold"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# FIGURES
set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
close $report
