# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of ap_ctrl
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ---------------------------------------------------------------- design
export DESIGN_NAME        = ap_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,ap_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/ap_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan and place
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# The platform's tracks miss the cells' grid and slow global routing about
# sixfold, so the tracks and the layer adjustment are our own.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------- clock tree and repair
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- route and finish
# filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export NUM_CORES  = 2
