export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = sar_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's own liberty, as the timing after the flow reads it
export KIT_LIB_DIR    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS        = slow fast

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# clock tree: the liberty's fanout limit of 8 binds clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair at both corners
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing tracks on the cells' own grid
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# decap cells placed as fill break detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
