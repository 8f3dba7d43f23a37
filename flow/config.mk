FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = benlift_seq
export DESIGN_NICKNAME = benlift_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../logic/benlift_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the cts stage unsets SDC_FILE, so the post-cts script finds the constraints here
export BENLIFT_SDC = $(FLOW_DIR)/constraint.sdc

# repair against both Liberty corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the power ring needs a core of about 100 um, far more than the 60 or so cells
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.4

export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree runs in the post-cts script, once port budgets count from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# decap cells next to routed cells break the rules, so fill with plain fillers only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread (NUM_CORES, set by run.sh), no metric reports, and a bound on the router's iterations by count
export SKIP_REPORT_METRICS = 1
export DETAILED_ROUTE_END_ITERATION = 20
