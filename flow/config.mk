GAUSE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = gause_ctrl
export DESIGN_NICKNAME = gause_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(GAUSE_ROOT)/rtl/gause_ctrl.sv
export SDC_FILE           = $(GAUSE_ROOT)/flow/gause_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# CLOCK TREE
# Liberty allows a fanout of 8, which the tree must keep too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, which slows the router down
export MAKE_TRACKS   = $(GAUSE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(GAUSE_ROOT)/flow/fastroute.tcl

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
