# design config for the stock ORFS flow, read by flow/run.sh
FLOW_FILES := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_FILES)/..)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_FILES)/sequencer.sdc
export SEQUENCER_SDC = $(FLOW_FILES)/sequencer.sdc

# VDDL is 1.08 to 1.32 V, so the slow and fast views bound it
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# repair against the hold margin once the tree is built
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FILES)/post_cts.tcl

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_FILES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FILES)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1

export POST_FINAL_REPORT_TCL = $(FLOW_FILES)/corner_slack.tcl
