# Sequencer on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sar_sequencer
export DESIGN_NICKNAME = sar_sequencer
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Time both Liberty corners in every stage
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# Keep clock tree leaves within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Leave out the decap cells, which the stock list places as fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Routing tracks and global routing capacity
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Report the slack of each corner from the routed design
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
