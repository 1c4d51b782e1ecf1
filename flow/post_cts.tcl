# Timing repair on the built tree
# The stock step skips this repair (SKIP_CTS_REPAIR_TIMING), because the SDC
# must be read again once the tree exists. ORFS unsets SDC_FILE by now.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
