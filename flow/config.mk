FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = waitune_logic
export DESIGN_NICKNAME = waitune_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/waitune_logic.sv
export SDC_FILE = $(FLOW_DIR)/waitune_logic.sdc

# ABC reads the period in ps. The flow would take it from the SDC's first
# -period, which here is a Tcl variable.
export ABC_CLOCK_PERIOD_IN_PS = 31250

# FLOORPLAN
export CORE_UTILIZATION = 30

# CORNERS
# Synthesis maps at typical, and every OpenROAD step times and repairs both corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
