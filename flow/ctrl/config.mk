export DESIGN_NAME = yucan_ctrl
export PLATFORM = sky130hd

YUCAN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
export VERILOG_FILES = $(YUCAN_ROOT)/rtl/yucan_ctrl.sv
export SDC_FILE = $(YUCAN_ROOT)/flow/ctrl/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# FLOORPLAN
# The core is larger than the cells need, so that each supply gets a met4 and a met5 strap of the stock grid.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.35

# CORNERS
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# The SDC counts port budgets from the built tree, so timing is repaired in POST_CTS_TCL once the SDC is read
# again. The CTS step has unset SDC_FILE by then, so the path is passed as YUCAN_CTRL_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(YUCAN_ROOT)/flow/ctrl/post_cts.tcl
export YUCAN_CTRL_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES ?= 1
