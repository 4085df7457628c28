# tune_ctrl through the stock flow on sky130hd (flow/run.sh)
TUNE_FLOW := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
TUNE_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = tune_ctrl
export DESIGN_NICKNAME = tune_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(TUNE_FLOW)/../rtl/tune_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TUNE_FLOW)/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# repair at both corners, with the hold margin on top
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(TUNE_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(TUNE_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The stock repair after the tree is replaced by post_cts.tcl, which sources the SDC again
# first, because SDC_FILE is no longer set at that step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TUNE_FLOW)/post_cts.tcl
export TUNE_SDC               = $(TUNE_FLOW)/constraint.sdc
