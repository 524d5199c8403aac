# ----------------------------------------------------------------------------
# constraint.sdc  Sequencer clock and port budgets
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clock
create_clock -name CLK -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ---------------------------------------------------------------- ports
set inputs  [get_ports {RST_N CAL_START CODE_IN[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.010 $outputs

# Registers on the same 50 MHz clock drive the inputs and read the outputs,
# so the budgets count from the mean arrival of the built tree. RST_N is
# taken to be released by such a register, and its recovery and removal
# are timed like any other input.
set outside [at_mean_arrival CLK]
set_input_delay  {*}$outside -max 4.0 $inputs
set_input_delay  {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ---------------------------------------------------------------- limits and derates
set_max_transition 1.0 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
