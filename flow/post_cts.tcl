# Timing repair after the clock tree

# Source the constraints again so that port delays count from the built tree
set ::clock_tree_built 1
source $::env(SICFWD_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
