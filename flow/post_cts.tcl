# TIMING REPAIR WITHOUT A TREE
# The hand-built clock path is the tree, so repair times it as propagated.
set ::clock_tree_built 1
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
