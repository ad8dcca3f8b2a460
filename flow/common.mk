FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/$(DESIGN_NAME).sv $(PROJECT_DIR)/rtl/tl_sync.sv
export SDC_FILE = $(FLOW_DIR)/$(DESIGN_NAME)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs about 17 um outside the core and a core of 100 um or
# more. The core corner sits on the 0.48/0.42 um track grid of the cells' pins.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 19.68 19.32 120.48 121.38
export PLACE_DENSITY = 0.4
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# synchroniser links
# Marked dont_touch right after synthesis, so that no repair step buffers them.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_sync.tcl

# clock tree
# The kit's Liberty limits fanout to 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the built tree, so the SDC is read again after CTS
# and setup and hold are repaired there instead of in the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CONTROLLER_SDC = $(SDC_FILE)

# finish
# Decap cells break rule M1.b in the kit's DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
