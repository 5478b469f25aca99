# The port budgets follow the built tree, so the SDC is read again before the
# repair that the stock CTS step would have run.
set ::clock_tree_built 1
source $::env(GEMLINE_SDC)
repair_timing_helper
detailed_placement
