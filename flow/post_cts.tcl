# Port delays are read again against the built tree before repair
set ::clock_tree_built 1
source $::env(PUKTRIM_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
