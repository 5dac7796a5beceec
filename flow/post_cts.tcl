# Timing repair against the built tree

# The flow has unset SDC_FILE by this stage, so the constraints come in
# under a name of our own.
set ::clock_tree_built 1
source $::env(WAKE_TIMER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
