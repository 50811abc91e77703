export DESIGN_NAME = tune_ctrl
export DESIGN_NICKNAME = tune_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tune_ctrl.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the platform cannot read the period from this SDC
export ABC_CLOCK_PERIOD_IN_PS = 10000

# both corners repaired, hold with some margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# filler cells only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# metal density fill for the kit deck's density rules
export USE_FILL = 1
