# Timing repair after the clock tree

# Reread the constraints with the tree built, so the gate clock is propagated
set ::clock_tree_built 1
read_sdc $::env(FLAG_SDC)

repair_timing_helper
detailed_placement
