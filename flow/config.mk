# ==========================================================
# config.mk  decimator on ihp-sg13g2 with OpenROAD-flow-scripts
# ==========================================================

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME            = decimator
export DESIGN_NICKNAME        = decimator
export PLATFORM               = ihp-sg13g2
export NUM_CORES              = 2

# ----------------------------------------------------------
# Sources and synthesis
# ----------------------------------------------------------

export VERILOG_FILES          = $(abspath $(FLOW_SOURCE)/../rtl/decimator.sv)
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 6250
export ABC_AREA               = 1

# ----------------------------------------------------------
# Constraints and corners
# ----------------------------------------------------------

export SDC_FILE               = $(FLOW_SOURCE)/constraint.sdc
export DECIMATOR_SDC          = $(FLOW_SOURCE)/constraint.sdc
export CORNERS                = slow fast
export SETUP_SLACK_MARGIN     = 0.10
export HOLD_SLACK_MARGIN      = 0.10
export TNS_END_PERCENT        = 100

# ----------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------

export CORE_UTILIZATION       = 50
export PLACE_DENSITY          = 0.65
export MAKE_TRACKS            = $(FLOW_SOURCE)/tracks.tcl

# ----------------------------------------------------------
# Clock tree
# ----------------------------------------------------------

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl

# ----------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------

export FASTROUTE_TCL          = $(FLOW_SOURCE)/fastroute.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL  = $(FLOW_SOURCE)/corner_slack.tcl
