# Timing repair after the clock tree

# Read the constraints again so that the port budgets follow the built tree
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
