# TIMING REPAIR WITH THE TREE
set ::clock_tree_built 1
source $::env(ANTSW_SDC)
source [file join [file dirname [info script]] padding.tcl]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
