# ORFS design configuration of sar_logic. logic_flow.py copies this folder
# and the RTL into the run folder and points DESIGN_DIR at the copy.

export DESIGN_NAME = sar_logic
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(DESIGN_DIR)/sar_logic.sv
export SDC_FILE      = $(DESIGN_DIR)/sar_logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 125000

# Both corners are repaired, with the derate of the SDC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# The Liberty fanout limit of 8 holds in the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
