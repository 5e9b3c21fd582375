# ============================================================================
# post_cts.tcl   timing repair after the clock tree
# ============================================================================
set ::clock_tree_built 1
source $::env(DUFFEL_SDC)
repair_timing_helper
detailed_placement
