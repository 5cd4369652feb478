# ----------------------------------------------------------------------------
# config.mk   ORFS settings for the logic on ihp-sg13g2
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ---- design --------------------------------------------------------------------

export DESIGN_NAME        = dietapline_logic
export DESIGN_NICKNAME    = dietapline_logic
export PLATFORM           = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(RTL_DIR)/dietapline_logic.sv \
                            $(RTL_DIR)/sequencer.sv \
                            $(RTL_DIR)/frequency_counter.sv \
                            $(RTL_DIR)/lock_detect.sv \
                            $(RTL_DIR)/mash111.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before the post-tree hook, which reads this one
export DIETAPLINE_SDC     = $(FLOW_DIR)/constraint.sdc

# ---- corners -------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.02

# ---- floorplan and placement ---------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ---- clock tree ----------------------------------------------------------------

# Liberty limits every net to a fanout of 8, the tree's leaves too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---- finish --------------------------------------------------------------------

# Decaps placed this late break the routing, so only fillers go in
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES          = 2
