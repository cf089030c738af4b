# seq through the stock flow
export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export SEQ_FLOW_DIR   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SEQ_ROOT       := $(abspath $(SEQ_FLOW_DIR)/../..)
export VERILOG_FILES   = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE        = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# post-CTS Tcl reads the SDC again, and ORFS has unset SDC_FILE by then
export SEQ_SDC_FILE    = $(SDC_FILE)

# corners
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# floorplan: 31 cells, 780 um2, in a core wide enough for the stock grid's TopMetal1 straps
export CORE_UTILIZATION = 10
export PLACE_DENSITY    = 0.60

# tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS     = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL   = $(SEQ_FLOW_DIR)/fastroute.tcl

# clock tree within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets follow the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(SEQ_FLOW_DIR)/post_cts.tcl

# fill without decaps
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
