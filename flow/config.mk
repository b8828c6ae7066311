# giabo_ctrl on the stock OpenROAD flow, platform sky130hd

GIABO_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)
GIABO_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = giabo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(GIABO_ROOT)/rtl/giabo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GIABO_ROOT)/flow/constraint.sdc

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.35

# Every driver must carry routed parasitics at sign-off, so we leave no output pin unconnected.
# The half adders that the adder mapping brings in for the trim code use only their carry, and
# a dummy load from the clock tree drives nothing, so both are turned off.
export ADDER_MAP_FILE =
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# Corners
# Of the kit's ss 1.60 V and ff 1.95 V views, the -40 C ones left the least setup
# and hold slack on this layout, so we repair and time at those.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(GIABO_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(GIABO_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
