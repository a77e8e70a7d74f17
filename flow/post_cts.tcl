# Repair against the built tree

set ::clock_tree_built 1
read_sdc $::env(WEYLOCK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
