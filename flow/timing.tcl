# ----------------------------------------------------------------------------
# timing.tcl  Routed sequencer timed at one corner
# ----------------------------------------------------------------------------

read_db      $::env(SEQUENCER_ODB)
read_liberty $::env(SEQUENCER_LIB)

# ---------------------------------------------------------------- constraints
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- parasitics
# The SPEF is read after the SDC because OpenSTA times a load that is set
# after the SPEF wrongly until the SPEF is read again.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RCX_RULES)
write_spef $::env(SEQUENCER_SPEF)
read_spef  $::env(SEQUENCER_SPEF)

# ---------------------------------------------------------------- reports
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators
