# The port budgets of the SDC count from the registers' mean clock arrival, which exists only once
# the tree is built, so the SDC is read again here and the repair that the flow skipped runs after it.
set ::clock_tree_built 1
read_sdc $::env(SKIRAMP_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
