# Timing repair once the tree exists, so that port budgets count from it
set ::clock_tree_built 1
source $::env(CTRL_SDC)

repair_timing_helper

source $::env(CTRL_PADDING)
detailed_placement
check_placement -verbose
