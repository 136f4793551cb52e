# ============================================================================
# config.mk  ORFS configuration of the sequencer
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ---------------------------------------------------------------- design
export DESIGN_NAME        = bw_seq
export DESIGN_NICKNAME    = bw_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/bw_seq.sv
export SDC_FILE           = $(FLOW_DIR)/bw_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is no longer set when POST_CTS_TCL runs, so the hook reads it
# under its own name.
export SEQ_SDC_FILE       = $(SDC_FILE)

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan
# The stock grid's TopMetal straps need a core of about 55 um on each side.
export CORE_UTILIZATION   = 20
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------- timing repair
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# The tree is built first, then the SDC is read again so that the port
# budgets count from the registers' clock arrival before timing repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------- clock tree
# Liberty allows a fanout of 8, on the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- routing
# The platform's tracks do not fall on the cells' grid.
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill, and the fill goes in ahead of the
# detailed router so that its violation count covers the final layout.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# ---------------------------------------------------------------- run
export NUM_CORES          = 2
export OR_SEED            = 7
