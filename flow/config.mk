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
# Every cell gets one free site on each side for its pin access on met1,
# because the platform sets no padding. The placement density counts the
# padding.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL    = $(FLOW_DIR)fastroute.tcl

# DETAILED ROUTE
# The iterations are capped so that the bench always ends. Violations that
# remain at the cap are the bench's figure.
export DETAILED_ROUTE_END_ITERATION = 5

# TIMING REPAIR
# The hold margin covers the difference between the flow's parasitic
# estimates and the extraction of the routed layout.
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

export OR_SEED = 1
