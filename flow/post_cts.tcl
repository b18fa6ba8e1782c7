# Timing repair on the built clock tree, with port budgets that follow its latency
set ::clock_tree_built 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
