SAR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar
export DESIGN_NICKNAME = sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAR_FLOW)/../rtl/sar.sv
export SDC_FILE = $(SAR_FLOW)/sar.sdc

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The flow repairs hold without the 5 % derate of the final timing, so it is given this margin.
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 7
export NUM_CORES = 2

# floorplan
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.6

# tracks on the cells' grid
export MAKE_TRACKS = $(SAR_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
