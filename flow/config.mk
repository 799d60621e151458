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
# stock power ring. The core is 302 sites by 38 rows of 3.78 um (144.96 by 143.64 um), inside
# the sequencer's budget of 145 by 145 um.
export DIE_AREA = 0 0 183.36 181.44
export CORE_AREA = 19.2 18.9 164.16 162.54
export PLACE_DENSITY = 0.70

# Tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too. Dummy loads are left out, because their
# outputs stay unconnected and the routed timing refuses a driver that has no parasitics.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -dont_use_dummy_load

# Fill without decap cells, which break detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
