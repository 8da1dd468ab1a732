# ==============================================================================
# post_cts.tcl
# Timing repair of the conversion control after the tree
# ==============================================================================

# Port delays against the built tree
set ::clock_tree_built 1
source $::env(SAR_CONTROL_SDC)

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
estimate_parasitics -placement
