export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = sequencer

# make runs in the work folder, so every path is made absolute from this file's folder
FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corner libraries
STDCELL_LIB_DIR     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES      = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS        = slow fast

# floorplan
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 17.76 18.9 92.16 90.72
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl

# clock tree within the liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT    = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers go in after detailed routing, where the decap cells' metal1 plates would short the routes
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
