export DESIGN_NAME = dinsplit_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dinsplit_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/dinsplit_ctrl.sdc

# Liberty corners
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The platform's power ring needs a core of at least 100 um with 20 um to the die edge,
# so the core is far larger than the hundred or so cells need.
export DIE_AREA  = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.35
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Clock tree
# Liberty limits every output to a fanout of 8, and the tree's buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# Port delays are set again once the tree is built, so the repair runs in POST_CTS_TCL.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Decap cells break rule M1.b of the kit's DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
