# the stock step repairs with the ideal-clock budgets, so the constraints
# are read again against the built tree first
set ::clock_tree_built 1
source $::env(BARSO_SDC)
repair_timing_helper
detailed_placement
