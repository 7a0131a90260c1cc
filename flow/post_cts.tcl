# Timing repair after the clock tree

# Read the SDC again so that the port delays take the built tree's mean arrival
set ::clock_tree_built 1
source $::env(SINC3_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
