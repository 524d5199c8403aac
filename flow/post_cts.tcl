# ----------------------------------------------------------------------------
# post_cts.tcl  Timing repair against the built clock tree
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- port budgets
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# ---------------------------------------------------------------- repair
repair_timing_helper

detailed_placement
check_placement -verbose
