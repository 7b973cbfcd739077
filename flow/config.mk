# Sequencer flow configuration

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# name the design
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_SOURCE)/sequencer.sdc

# repair at two corners
# The slow and fast Liberty are the nearest to the project's ss_cold (1.62 V,
# -40 C) and ff_hot (1.98 V, 85 C) corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair after the tree
# The tree's own repair is skipped and run in the post-CTS hook instead, once
# the SDC has been read again with the built tree, because the port delays
# count from the mean clock arrival at the registers. SDC_FILE is unset by
# then, so the hook takes the path under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
