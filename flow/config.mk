export DESIGN_NAME = hulda_logic
export PLATFORM    = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/hulda_logic.sv)
export SDC_FILE      = $(FLOW_DIR)hulda_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys's own abc pass rebuilds the prefix adders as ripple chains on
# sky130hd, so only the flow's later abc pass maps the logic. The adder map
# is left out, because the full-adder cell takes 1.0 to 1.3 ns at the slow
# corner and the carry-save trees would pass through four of them.
export SYNTH_ARGS = -noabc
export ADDER_MAP_FILE :=

# CORNERS
# Timing repair and reports run at both corners. Synthesis keeps the
# platform's typical library.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45
export FASTROUTE_TCL    = $(FLOW_DIR)fastroute.tcl

# DETAILED ROUTE
# With the router's own limit the route converges to no violation in nine
# iterations, but detailed routing alone takes about 39 minutes on 4 cores,
# which CI can't hold beside the whole-circuit runs. The bench therefore
# stops after the first iteration, numbered 0, and the violations left are
# its figure. `make flow ROUTE_ITERATIONS=64` runs the full route. With the
# cap, the flow's antenna repair would reroute the repaired nets with the
# same single iteration and add violations, so it runs only without the cap.
ROUTE_ITERATIONS ?= 0
export DETAILED_ROUTE_END_ITERATION = $(ROUTE_ITERATIONS)
ifeq ($(ROUTE_ITERATIONS),0)
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
endif

# TIMING REPAIR
# The hold margin covers the difference between the flow's parasitic
# estimates and the extraction of the routed layout.
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

export OR_SEED = 1
