# the SDC's port budgets count from the mean arrival of the tree just built
set ::clock_tree_built 1
source $::env(CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
