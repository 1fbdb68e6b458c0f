# Timing repair once the clock tree is built
# The constraints are read again with the tree in place so that clocks are propagated, then
# setup and hold are repaired at both corners. SDC_FILE is unset at this stage, hence our
# own variable.
set ::clock_tree_built 1
source $::env(LNA_WAKE_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
