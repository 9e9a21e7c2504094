ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = pa_ctrl
export PLATFORM    = sky130hd

# SOURCES
export VERILOG_FILES        = $(ROOT)/rtl/pa_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(ROOT)/rtl
export SDC_FILE             = $(ROOT)/flow/pa_ctrl.sdc

# CORNERS
# The platform carries only the typical Liberty, so both corners come from the PDK.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
# Port delays follow the built tree, so timing is repaired in POST_CTS_TCL after the
# constraints are read again. SDC_FILE is unset by then, hence a name of our own.
export HOLD_SLACK_MARGIN      = 0.15
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ROOT)/flow/post_cts.tcl
export CTRL_SDC               = $(SDC_FILE)

# ROUTING
export DETAILED_ROUTE_END_ITERATION = 30
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

export NUM_CORES ?= 2
