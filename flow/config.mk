# ------------------------------------------------------------------------------
# config.mk : stock OpenROAD flow settings of the pfd
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = pfd
export DESIGN_NICKNAME    = pfd
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/pfd.sv
export SDC_FILE           = $(FLOW_DIR)/pfd.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# A smaller die leaves no room for the TopMetal1 straps, and pdngen stops with
# PDN-0185.
export DIE_AREA   = 0 0 150 150
export CORE_AREA  = 20 20 130 130
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
