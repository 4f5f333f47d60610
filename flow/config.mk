FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_control.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the kit's Liberty rather than the platform's older copy, so that the flow repairs against
# the views that the timing after it reads
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# clock tree: the Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# TritonCTS would balance the free-running tree against the clock gates' trees with delay
# buffers and dummy loads on clk, which toggle on every edge. The skew is left to the hold repair.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -no_insertion_delay -dont_use_dummy_load
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl

# route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# decap cells stay out of the fill, which comes after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
