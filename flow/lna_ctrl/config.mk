export DESIGN_NAME     = lna_ctrl
export DESIGN_NICKNAME = lna_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT_DIR := $(abspath $(FLOW_DIR)/../..)

# SYNTHESIS
export VERILOG_FILES      = $(ROOT_DIR)/rtl/lna_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# CORNERS
# The stock flow repairs a single corner unless both are listed. The kit's own Liberty is used, the
# same files that the timing of the final layout reads.
KIT_LIB              = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too, so leaves are clustered by 8 at most and the
# root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid on Metal1 to Metal5. The project's own tracks and a
# layer adjustment of 0.3 route cleanly in far fewer iterations.
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells are left out of the fill, which then stays clean after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
