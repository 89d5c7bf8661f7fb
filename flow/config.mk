# Melora controller flow settings

export DESIGN_NAME = melora_ctrl
export PLATFORM = ihp-sg13g2

# read the design
export MELORA_FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export MELORA_SDC := $(MELORA_FLOW_DIR)/melora_ctrl.sdc
export VERILOG_FILES = $(abspath $(MELORA_FLOW_DIR)/../rtl/melora_ctrl.sv)
export VERILOG_TOP_PARAMS = FIRST_WAKE_CYCLES 100000
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MELORA_SDC)

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# size the floorplan
# Put the core's corner on the cells' grid (0.48 by 0.42 um), so that their pins meet the tracks, and leave the
# platform's 17.6 um margin to the supply ring. The core holds the cells at about 50%.
export DIE_AREA = 0 0 125.76 126.0
export CORE_AREA = 17.76 17.64 108.0 108.36
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(MELORA_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(MELORA_FLOW_DIR)/fastroute.tcl

# build the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MELORA_FLOW_DIR)/post_cts.tcl

# fill the rows
# Leave the decap cells out of the fill: fill_1 and fill_2, placed before detailed routing, route clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(MELORA_FLOW_DIR)/fill.tcl
