# ==============================================================================
# post_cts.tcl  port budgets on the built tree, then repair
# ==============================================================================

# create_clock leaves the clocks ideal again, so they are propagated anew.
set ::clock_tree_built 1
source $::env(PHASE_SDC)
set_propagated_clock [get_clocks {tap1 tap3}]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
