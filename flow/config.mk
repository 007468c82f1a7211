FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = fanclk_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/fanclk_logic.sdc

# synthesis aims at mon_clk, the faster of the two clocks
export ABC_CLOCK_PERIOD_IN_PS = 3014

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so the lower layers get their own.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap cells, which are not clean once placed after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner alone and the constraint check, which the stock final report lacks
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
