# timing repair after the clock tree, with the SDC in force again
set ::clock_tree_built 1
source $::env(TUNE_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
