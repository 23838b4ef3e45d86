export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/sequencer.sv)
export SDC_FILE = $(DESIGN_DIR)/sequencer.sdc

# SDC_FILE is unset by the time the tree is built, so the post-CTS script finds the SDC here
export SEQUENCER_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# pins on the top and bottom edges only, because the power ring's via stacks line the left and right edges at every row
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# clock tree
# Liberty's fanout limit of 8 holds on the clock net too, so leaves stay at 8 sinks and the root is buffered
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets count from the built tree, so timing repair waits for the SDC to be read again after CTS
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# filler only, because fill is placed after detailed routing and nothing checks a decap's metal there
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
