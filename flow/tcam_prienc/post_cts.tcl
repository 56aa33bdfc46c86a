set ::clock_tree_built 1
source $::env(TCAM_PRIENC_SDC)
set_propagated_clock [all_clocks]

repair_timing_helper
detailed_placement
check_placement -verbose
