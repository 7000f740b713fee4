# Stock OpenROAD flow settings of vco_ctrl on ihp-sg13g2.
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = vco_ctrl
export DESIGN_NICKNAME = vco_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)../rtl/vco_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# BOTH TIMING CORNERS REPAIRED
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# About 2,500 um2 of cells in an 80 x 80 um core (the TopMetal1 straps need it);
# 20 um each side holds the platform's TopMetal ring (4.5 um offset, two 5 um rings).
export DIE_AREA       = 0 0 120 120
export CORE_AREA      = 20 20 100 100
export PLACE_DENSITY  = 0.50

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree's leaves; the root needs a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid; these pitches and a 0.3 adjustment route cleanly.
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# No decap cells in the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
