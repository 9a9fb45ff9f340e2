# Stock ORFS flow for the calibration logic, ihp-sg13g2 with sg13g2_stdcell
export DESIGN_NAME     = calib
export DESIGN_NICKNAME = calib
export PLATFORM        = ihp-sg13g2

# paths from the project's root, which flow/run.sh passes as PROJECT_ROOT
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/calib.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/calib.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired, not only the default one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.1

# area mapping, since 100 ns leaves ample slack
export ABC_AREA = 1

# floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.6

# The platform's tracks miss the cells' grid, which makes routing slow.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
