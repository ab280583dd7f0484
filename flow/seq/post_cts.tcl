# REPAIR ON THE BUILT TREE
# Timing is repaired here rather than in the stock CTS step, on propagated clocks at both corners.
set ::clock_tree_built 1
source $::env(SACRAM_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
