# after the tree: the sdc again against the built tree, then setup and hold repair
set ::clock_tree_built 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
