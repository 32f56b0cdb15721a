# Calibration logic on ihp-sg13g2
flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)

export DESIGN_NAME = cal_logic
export PLATFORM = ihp-sg13g2

# Read the SystemVerilog with the slang frontend built into Yosys
export VERILOG_FILES = $(project_dir)/rtl/cal_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/cal_logic.sdc

# Repair timing at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the die as small as the power ring allows
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Put the routing tracks on the cell grid
# The platform's tracks miss the 0.48 um site and the 3.78 um row, which slows
# the router, so the lower layers get 0.48 um in x and 0.42 um in y.
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Cluster at most 8 clock sinks, because Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill with fill cells alone, because the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
