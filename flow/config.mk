# snipe-tally sequencer
export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv $(FLOW_DIR)/../rtl/scaler.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area, since every path has most of a 62.5 ns period
export ABC_AREA = 1

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core origin sits on the 0.48 um site and 0.42 um track grid, and the margin holds the
# stock power ring. The core is sized for about 60% utilisation.
export DIE_AREA = 0 0 242.88 241.92
export CORE_AREA = 19.2 18.9 223.68 223.02
export PLACE_DENSITY = 0.70

# Tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells, which break detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
