export DESIGN_NAME = rx_ctrl
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# sources, package first
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/rx_ctrl_pkg.sv $(filter-out %_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE      = $(FLOW_DIR)/rx_ctrl.sdc

# repair at both corners
# the hold margin leaves room for the 5% derate that run.sh times with
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
# spread thinly, because at the platform's density of 0.65 detailed routing took nearly twice as long
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.40

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid, written into the work folder by run.sh
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl

# global routing keeps more of Metal2 free, where the cells' pins are reached, and moves wires up to Metal4
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 2
