# sequencer on sg13g2_stdcell, for the stock flow's Makefile (DESIGN_CONFIG)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# The stock flow unsets SDC_FILE before clock tree synthesis, so the SDC is passed again
# under our own name for post_cts.tcl.
export SEQUENCER_SDC = $(SDC_FILE)

# both Liberty corners in every session, so repairs see the slow and fast paths at once
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# timing repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Liberty's fanout limit of 8 holds on the clock tree too. At 50 um between buffers the
# root drives two branches, where at 100 um it drove all 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Port delays count from the tree's mean arrival, so the tree is built first and the
# repair runs in post_cts.tcl with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# The platform's tracks miss the cells' grid. These pitches fit it.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# plain fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack of the routed design
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
