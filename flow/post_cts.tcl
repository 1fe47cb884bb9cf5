# Port delays count from the built tree's mean arrival, so the SDC is read again here.
set ::clock_tree_built 1
source $::env(HERZ_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
