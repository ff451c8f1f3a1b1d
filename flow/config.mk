# Test controller through the stock ORFS flow for ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = test_controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/test_controller.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 40

export NUM_CORES ?= 2

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The 5% derate of our routed timing takes 10 to 80 ps of hold slack here, so hold is
# repaired with 0.1 ns to spare.
export HOLD_SLACK_MARGIN = 0.1

# The kit's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cell grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The flow fills after detailed routing, and a decap cell's Metal1 covers most of its
# area, where it could meet wiring that the router's count never saw. The fill is
# therefore filler cells only, which carry just the rails.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
