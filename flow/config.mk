# ======================================================================================================================
# config.mk  OpenROAD-flow-scripts settings of pll_ctrl
# ======================================================================================================================

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# --------------------------------------------------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------------------------------------------------
export DESIGN_NAME        = pll_ctrl
export DESIGN_NICKNAME    = pll_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(addprefix $(PROJECT_ROOT)/rtl/, pll_ctrl_pkg.sv regs.sv seq.sv fcount.sv lockdet.sv pll_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/pll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# abc maps to FBC, the faster clock
export ABC_CLOCK_PERIOD_IN_PS = 6667

# --------------------------------------------------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------------------------------------------------
# Repair sees slow and fast at once. SLOW_LIB_FILES and FAST_LIB_FILES come from the platform.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# --------------------------------------------------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# --------------------------------------------------------------------------------------------------------------------
# Clock tree
# --------------------------------------------------------------------------------------------------------------------
# The Liberty's fanout limit of 8 holds on the clock nets too, for the leaves and the root alike.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# --------------------------------------------------------------------------------------------------------------------
# Routing and fill
# --------------------------------------------------------------------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export OR_SEED            = 1

# Fill cells only. The kit's decap cells break rule M1.b.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
