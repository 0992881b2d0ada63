source $::env(STAGE_CTRL_FLOW)/padding.tcl

set ::clock_tree_built 1
source $::env(STAGE_CTRL_SDC)
repair_timing_helper
detailed_placement
