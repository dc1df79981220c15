# Conversion logic through the stock OpenROAD-flow-scripts on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lunro_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/lunro_counters.sv $(FLOW_DIR)/../rtl/lunro_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/lunro_logic.sdc

# The stock flow takes abc's target from the first -period in the SDC as if it
# were in ps, so we give the ring period here.
export ABC_CLOCK_PERIOD_IN_PS = 3300

# The kit's adder map makes each 8-bit increment a ripple of half adders, too
# slow for the ring period at the slow corner (doc/notes/flow-adder-map.md), so
# abc maps them instead.
export ADDER_MAP_FILE :=

# Timing corners
# At 1.6 V the cold slow view is the slower one for the counters' gates, and it
# is the view nearest the project's ss_cold corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair aims 50 ps past zero, because the routed parasitics still move
# hold slack after the last repair.
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2

# conb_1 padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
