# Timing repair after the clock tree

# Read the constraints again with the tree built, so the clock is propagated
set ::clock_tree_built 1
source $::env(ENCODER_SDC)

repair_timing_helper
detailed_placement
