# Sequencer through the stock ORFS flow for ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/seq.sv
export SDC_FILE      = $(FLOW_SOURCE)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's power grid needs a core of about 54 um for its TopMetal stripes,
# so the core is 120 sites by 15 rows and only a fifth of it holds cells.
export DIE_AREA  = 0 0 92.16 94.5
export CORE_AREA = 17.28 18.9 74.88 75.6
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_SOURCE)/tracks.tcl

# Clock tree
# Liberty limits fanout to 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
