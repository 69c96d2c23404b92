# pll_ctrl through the stock OpenROAD-flow-scripts flow on sky130hd (flow/run.sh)

export DESIGN_NAME = pll_ctrl
export PLATFORM = sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pll_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/pll_ctrl.sdc
# The SDC's periods are Tcl variables, which the flow's scan for a period can't read.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Liberty corners
# The kit's hd Liberty stops at 100 C and has no 1.71 V file, so the 1.60 V ss files stand for the
# slow end and the 1.95 V ff files for the fast one. One OpenSTA corner times only the last file read
# into it, so each file gets its own corner.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow_hot slow_cold fast_cold fast_hot
export SLOW_HOT_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_COLD_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 140 140
export CORE_AREA = 8 8 132 132
export PLACE_DENSITY = 0.55

# Repair after the clock tree
# The stock repair in the tree's step would still count port budgets from the clock's source, so
# post_cts.tcl reads the SDC again before it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
export PLL_CTRL_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Per-corner slack after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_slack.tcl
