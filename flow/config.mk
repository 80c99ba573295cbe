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
# third corner of the standby power report only
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# The kit's fanout limit of 8 binds the clock tree too. CTS_ARGS replaces the flow's own arguments,
# so it repeats the clustering and the buffer distance. We keep the tree from balancing the clock
# gate's insertion delay, which put three delay buffers and a subtree of four buffers on the clock
# that runs in power-down, about a fifth of the logic's standby current. Hold is still met.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -no_insertion_delay

# routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_SOURCES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
