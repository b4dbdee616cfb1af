# Timing repair with the clock tree in place

set ::clock_tree_built 1
source $::env(NECSAR_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

source $::env(NECSAR_FLOW_DIR)/padding.tcl
detailed_placement
check_placement -verbose
estimate_parasitics -placement
