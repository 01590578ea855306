# After the clock tree: read the constraints again against the propagated clock, so the port
# budgets count from the tree's mean arrival, then repair setup and hold and legalise.
set ::clock_tree_built 1
read_sdc $::env(KNOTROW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
