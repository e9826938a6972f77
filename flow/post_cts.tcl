# Timing repair on the built clock tree

# re-read the port budgets against the tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(TMCTL_SDC)
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
