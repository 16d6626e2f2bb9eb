# Timing repair on the built clock tree

# Read the constraints again so that they see the propagated clock.
set ::clock_tree_built 1
source $::env(COBLIN_SDC)

# repair setup and hold
estimate_parasitics -placement
repair_timing_helper

# legalise the repaired cells
detailed_placement
check_placement -verbose
