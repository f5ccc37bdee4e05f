# Kaoret controller repair after the tree

# Budget the ports from the built tree
set ::clock_tree_built 1
source $::env(KAORET_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
