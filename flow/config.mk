# ----------------------------------------------------------------------------
# config.mk  ORFS design setup of the gain code logic
# ----------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# design
export DESIGN_NAME    = gain_code
export PLATFORM       = ihp-sg13g2
export VERILOG_FILES  = $(abspath $(FLOW_DIR)/../rtl/gain_code.sv)
export SDC_FILE       = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# synthesis
export ABC_AREA = 1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The kit's fanout limit of 8 also holds on the clock tree, so the leaf
# clusters stay at 8 sinks and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so tracks are laid on it here.
# Global routing takes 30% off every layer, which keeps detailed routing short.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are kept out of the fill, which goes in after detailed routing,
# to avoid DRC errors from them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# The router's search ends on a count of passes, never on time.
export DETAILED_ROUTE_END_ITERATION = 64
