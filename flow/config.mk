# The sequencer through the stock flow for ihp-sg13g2. SEQUENCER_ROOT is the project's root.
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(SEQUENCER_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# Fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack at each corner
export POST_FINAL_REPORT_TCL = $(SEQUENCER_ROOT)/flow/corners.tcl
