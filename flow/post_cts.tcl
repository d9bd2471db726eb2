# After the clock tree: constraints read again with the built tree, then timing repair.
set ::clock_tree_built 1
read_sdc $::env(BP_SDC)
repair_timing_helper
detailed_placement
