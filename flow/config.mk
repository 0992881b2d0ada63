STAGE_CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = stage_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(STAGE_CTRL_FLOW)/../rtl/stage_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(STAGE_CTRL_FLOW)/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# repair at both library corners, not only the typical one. the kit has no
# view at 1.7 V or 1.9 V, so the nearest ones outside the supply range are
# used, and at 1.6 V the cold view is the slower
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# timing is repaired after the tree is built, against propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(STAGE_CTRL_FLOW)/post_cts.tcl
export STAGE_CTRL_SDC = $(SDC_FILE)
export STAGE_CTRL_FLOW

export PRE_DETAIL_PLACE_TCL = $(STAGE_CTRL_FLOW)/padding.tcl
export PRE_CTS_TCL = $(STAGE_CTRL_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(STAGE_CTRL_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(STAGE_CTRL_FLOW)/padding.tcl
