# constraints again once the tree exists, then repair and legalise
set ::clock_tree_built 1
source $::env(NENSIGN_SDC)
repair_timing_helper
detailed_placement
