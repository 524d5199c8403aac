# ----------------------------------------------------------------------------
# config.mk  Sequencer on sky130hd in the stock OpenROAD flow
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow would take the SDC's period of 20 (ns) as 20 ps and have ABC
# size every gate for speed.
export ABC_CLOCK_PERIOD_IN_PS = 20000

export NUM_CORES = 2

# ---------------------------------------------------------------- corners
# The slow view matches the specification's slow corner (ss, 1.62 V,
# -40 C) and times slower here than the kit's ss_100C_1v60. The cold fast
# view times hold more tightly than ff_100C_1v95.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# ---------------------------------------------------------------- timing repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# The port budgets count from the built tree, so repair after the tree is
# left to POST_CTS_TCL, which reads the SDC again first. SDC_FILE is unset
# by then and the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(FLOW_DIR)/constraint.sdc
