# After clock tree synthesis: the clock is propagated, so the SDC's port budgets are read again from the
# tree's mean arrival, then timing is repaired and the placement legalised
set ::clock_tree_built 1
source $::env(EDDER_SDC)
repair_timing_helper
detailed_placement
