# ORFS design configuration of ldo_ctrl on sky130hd

export DESIGN_NAME = ldo_ctrl
export PLATFORM = sky130hd

PROJECT_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(PROJECT_HOME)/rtl/ldo_ctrl.sv
export SDC_FILE = $(PROJECT_HOME)/flow/ldo_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# Repair runs at both corners, the same Liberty that the routed design is timed with.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# About a hundred cells fit a 50 um square core, with room for the grid's met4 straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 55.2 54.4
export PLACE_DENSITY = 0.5

export NUM_CORES = 3
