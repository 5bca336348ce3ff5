# alcmash logic repair after the clock tree

# Read the SDC again with the tree built
# The port budgets then count from the clocks' mean arrival through the tree.
set ::clock_tree_built 1
source $::env(FLOW_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
