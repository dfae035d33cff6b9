# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the controller
# ---------------------------------------------------------------------------

AAC_FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
AAC_STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME        = aac_ctrl
export DESIGN_NICKNAME    = aac_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(AAC_FLOW_DIR)/../aac_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(AAC_FLOW_DIR)/aac_ctrl.sdc

# Corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(AAC_STDCELL)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(AAC_STDCELL)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# A utilization or a core margin leaves too little room for the power ring
# on a block of this size (PDN-0185, PDN-0351), so both areas are fixed.
export DIE_AREA    = 0 0 150 150
export CORE_AREA   = 20 20 130 130
export MAKE_TRACKS = $(AAC_FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too, and the root needs
# a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(AAC_FLOW_DIR)/fastroute.tcl

# Fill
# The platform's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
