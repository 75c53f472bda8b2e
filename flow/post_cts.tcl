# After the clock tree: read the SDC again with the tree built (port budgets follow it),
# then repair setup and hold at both corners and legalise (SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
source $::env(CAL_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
