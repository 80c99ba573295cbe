# Stock OpenROAD flow on the calibration controller

FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30

# repair and report at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_SOURCES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
