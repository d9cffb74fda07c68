# LADCOL decimator on sky130hd

export DESIGN_NAME = ladcol_decimator
export DESIGN_NICKNAME = ladcol_decimator
export PLATFORM = sky130hd

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../rtl/ladcol_decimator.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = NUM_COLUMNS 4
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Give readline a wide screen, because Yosys drives yosys-abc over a pipe and waits for the echo of its
# "source" command. Without a terminal (TERM unset) readline assumes 80 columns and scrolls a longer
# command off the line, so a long TMPDIR leaves Yosys waiting on ABC forever.
export COLUMNS = 4096

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# per-corner slack for the sign-off figures
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
