# cal_sar on sky130hd, for the stock OpenROAD flow
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 15625

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The ports are timed against the built tree, so the SDC is read again after clock tree
# synthesis and timing is repaired there instead of in the flow's own step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export CAL_SAR_SDC = $(SDC_FILE)

# Two met4 straps of the stock grid fit across this core.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 65.28
export PLACE_DENSITY = 0.5
