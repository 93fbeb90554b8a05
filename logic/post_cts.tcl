# after the clock tree: the project's SDC with propagated clocks, then timing repair
set ::clock_tree_built 1
source $::env(MIKSTAK_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
