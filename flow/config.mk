# ORFS configuration of the wake sequencer, run by flow/run.tcl

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_DIR    := $(PROJECT_DIR)/flow

export DESIGN_NAME     = lna_wake
export DESIGN_NICKNAME = lna_wake
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/lna_wake.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# floorplan
# A die below 200 um on a side leaves no room for the platform's core rings and stripes.
export DIE_AREA      = 0 0 200 200
export CORE_AREA     = 25 25 175 175
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl

# clock tree
# The Liberty fanout limit of 8 holds on the clock too, so leaf clusters stay at 8.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export LNA_WAKE_SDC           = $(SDC_FILE)

# routing and finish
# The fill takes the filler cells only and leaves out the decap cells of the platform's list.
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
