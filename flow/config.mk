# slow_ebb_cal on sky130hd, for the stock flow in $(FLOW_HOME)

export DESIGN_NAME = slow_ebb_cal
export DESIGN_NICKNAME = slow_ebb_cal
export PLATFORM = sky130hd

# sources
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SLOW_EBB_ROOT := $(abspath $(FLOW_DIR)/..)
export VERILOG_FILES ?= $(sort $(wildcard $(SLOW_EBB_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS ?= $(SLOW_EBB_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before CTS, so the post-CTS hook finds the SDC under our own name.
export SDC_FILE = $(FLOW_DIR)/slow_ebb_cal.sdc
export SLOW_EBB_SDC = $(SDC_FILE)

# synthesis for area, the clock is slow
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# timing corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# timing repair after the tree, with port budgets against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Keep every conb_1 one site clear of its neighbours at each legalisation, because a
# neighbour beside it can break npc.2 in the kit's deck.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl
