# ORFS design configuration of wake_seq. WAKE_ROOT is the project root, set by flow/run_flow.py.
export DESIGN_NAME = wake_seq
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(WAKE_ROOT)/rtl/wake_seq.sv
export SDC_FILE      = $(WAKE_ROOT)/flow/wake_seq.sdc

# Timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of about 100 um, so the block is far larger than its cells.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, which slows the router down.
export MAKE_TRACKS   = $(WAKE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(WAKE_ROOT)/flow/fastroute.tcl

# Decap cells break rule M1.b, so fill with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

export POST_FINAL_REPORT_TCL = $(WAKE_ROOT)/flow/corner_slack.tcl
