# SHIM logic on the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = shim_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/shim_logic.sv
export SDC_FILE      = $(FLOW_DIR)/shim_logic.sdc

# Time both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring sits outside the core, so the die keeps a 20 um margin around a core of 120 um.
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.65

# Clock tree
# Liberty limits every net to a fanout of 8, the tree's leaves included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# Put the tracks on the cell grid (0.48 um by 0.42 um); the platform's own miss it.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill cells only, since decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
