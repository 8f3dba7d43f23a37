# port budgets are set again against the built tree before the timing repair
set ::clock_tree_built 1
source $::env(BENLIFT_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
