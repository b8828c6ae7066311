# giabo_ctrl on the stock OpenROAD flow, platform sky130hd

GIABO_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)
GIABO_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = giabo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(GIABO_ROOT)/rtl/giabo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GIABO_ROOT)/flow/constraint.sdc

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# Corners
# Of the kit's ss 1.60 V and ff 1.95 V views, the -40 C ones left the least setup
# and hold slack on this layout, so we repair and time at those.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(GIABO_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(GIABO_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
