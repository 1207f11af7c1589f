# ------------------------------------------------------------------------------
# config.mk  controller through the stock ihp-sg13g2 flow
# ------------------------------------------------------------------------------

export DESIGN_NAME = sar_ctrl
export PLATFORM    = ihp-sg13g2

export DESIGN_DIR   := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/sar_ctrl.sdc

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# The period leaves wide margins, and area mapping takes a fifth of the cells
# and of the routing time away
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Repair sees both corners, so setup is met at the slow one and hold at the fast one
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION     = 40
export PLACE_DENSITY        = 0.45
export MAKE_TRACKS          = $(DESIGN_DIR)/tracks.tcl
export PRE_IO_PLACEMENT_TCL = $(DESIGN_DIR)/pins.tcl

# A free site beside every cell keeps the Via1 landings of neighbours apart on
# Metal2, where most router violations arise
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and finishing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export OR_SEED       = 1

# Decap cells break rule M1.b of the kit's DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES = 2

# run.py times the routed database itself, and no supply drop is judged here
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
