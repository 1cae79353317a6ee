# ============================================================================
# post_cts.tcl  timing repair of the control after the clock tree
# ============================================================================

# The flow sources this file inside a procedure, so the flag is global.
set ::clock_tree_built 1
source $::env(CONTROL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
