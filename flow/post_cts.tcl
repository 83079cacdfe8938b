# =============================================================================
# post_cts.tcl  Timing repair once the clock tree is built
# =============================================================================

# SDC_FILE is no longer set at this step, so the path comes in SNARL_SDC.
set ::clock_tree_built 1
source $::env(SNARL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
