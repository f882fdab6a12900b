# ts_logic in OpenROAD-flow-scripts on ihp-sg13g2

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ts_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/ts_logic.sv
export SDC_FILE = $(LOGIC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The stock flow repairs one corner, so we give it both. The kit's Liberty replaces the
# platform's older copy, to match the Liberty that the slack is reported at.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
# At 50 ns the paths have tens of ns to spare and the routing is light, so placement is
# neither timing- nor routability-driven.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export MAKE_TRACKS = $(LOGIC_ROOT)/flow/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the tree too, so a leaf takes 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(LOGIC_ROOT)/flow/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LOGIC_ROOT)/flow/pin_access.tcl
export DETAILED_ROUTE_ARGS = -min_access_points 1 -verbose 1

# Fill
# Fill without the kit's decap cells, placed ahead of detailed routing (tool traps of this kit).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LOGIC_ROOT)/flow/fill.tcl

# Finish
# No IR drop analysis, and the flow target stops before the GDS.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

export SKIP_REPORT_METRICS = 1
export NUM_CORES = 2
