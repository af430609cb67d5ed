export DESIGN_NAME = dacq_decision
export DESIGN_NICKNAME = dacq_decision
export PLATFORM = ihp-sg13g2

export DECISION_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(DECISION_FLOW_DIR)../rtl/dacq_decision.sv
export SDC_FILE = $(DECISION_FLOW_DIR)dacq_decision.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export DIE_AREA = 0 0 134.4 136.08
export CORE_AREA = 22.08 22.68 112.32 113.4
export PLACE_DENSITY = 0.5

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(DECISION_FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(DECISION_FLOW_DIR)fastroute.tcl
export OR_SEED = 1

# FILL
# Decap cells placed before detailed routing are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
