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

# The flow's area script for ABC builds the carry-save trees from nand2 and
# xor2 cells, which are faster at 1.6 V than the maj3 and xor3 cells that
# its speed script picks (make timing: +0.911 against -2.583 ns at
# ss_n40C_1v60 before layout).
export ABC_AREA = 1

# CORNERS
# The repair works on the worst of the four corners for each check. Setup
# binds at 1.6 V, where the cells are slower cold, and hold at 1.95 V.
# Synthesis keeps the platform's typical library.
export CORNERS        = slow cold fast hot
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOT_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# A core margin of 4 um keeps the side pins' met3 routes clear of the via
# pads of the VDD stripe on the core's edge, where the default of 1 um left
# 40 spacing faults (run 10 of the flow note).
export CORE_MARGIN = 4
export FASTROUTE_TCL    = $(FLOW_DIR)fastroute.tcl

# DETAILED ROUTE
# The router runs to its own limit and the antenna repair follows. A
# development route may stop after the first iteration (ROUTE_ITERATIONS=0).
# The antenna repair is then skipped, because each reroute after it would
# be a single iteration as well and add violations.
ROUTE_ITERATIONS ?= 64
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
