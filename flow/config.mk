# Wake-up timer through the stock ORFS flow on IHP SG13G2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = wake_timer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/wake_timer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 33.6 34.02
export CORE_AREA = 7.2 7.56 26.4 26.46
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# The timing- and routability-driven placement passes have nothing to work
# on in a dozen cells, so we leave them out.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Clock tree, then repair against the built tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# One buffer type, since characterising a second one is most of the tree's
# run time and three registers need no choice.
export CTS_BUF_LIST = sg13g2_buf_2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export WAKE_TIMER_SDC = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl

# Final
# We skip the power-grid drop analysis, since the timer draws little current.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
