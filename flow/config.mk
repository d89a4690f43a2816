FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = bist_seq
export DESIGN_NICKNAME = bist_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/bist_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow and fast corners
# These are the kit's views nearest the macro's slow corner (1.62 V, -20 C) and
# fast corner (1.98 V, 105 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# floorplan
# The core is made larger than the few dozen cells need, so that it holds two
# of the platform's 27 um power straps.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.3

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_reports.tcl

export OR_SEED = 1
export NUM_CORES ?= 2
