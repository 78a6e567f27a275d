# reread the SDC on the built tree, then repair
set ::clock_tree_built 1
source $::env(SLOW_EBB_SDC)
repair_timing_helper

source [file join [file dirname [info script]] tie_padding.tcl]
detailed_placement
check_placement -verbose
