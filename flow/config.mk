FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = hadsece_seq
export DESIGN_NICKNAME = hadsece_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/hadsece_seq.sv)
export SDC_FILE = $(FLOW_DIR)/hadsece_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# TIMING REPAIR AFTER THE TREE
# The port budgets count from the built tree, so the SDC is read again before the repair.
# SDC_FILE is unset by then and the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HADSECE_SDC = $(SDC_FILE)
