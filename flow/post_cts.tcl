# Sequencer repair after the tree

# Read the constraints against the tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
