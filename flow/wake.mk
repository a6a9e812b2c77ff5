export DESIGN_NAME = cusp_wake
export PLATFORM = sky130hd

WAKE_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
WAKE_ROOT := $(patsubst %/,%,$(dir $(WAKE_FLOW_DIR)))

export VERILOG_FILES = $(WAKE_ROOT)/rtl/cusp_wake.sv
export SDC_FILE = $(WAKE_FLOW_DIR)/wake.sdc
export IO_CONSTRAINTS = $(WAKE_FLOW_DIR)/wake_pins.tcl
export PRE_FLOORPLAN_TCL = $(WAKE_FLOW_DIR)/wake_keep.tcl
export POST_PDN_TCL = $(WAKE_FLOW_DIR)/wake_keep.tcl

# corners
# The kit's nearest to VCCD 1.62 to 1.98 V are 1.60 V (ss) and 1.95 V (ff), and it has no 105 C view.
# ss at -40 C is slower than ss at 100 C at 1.60 V (temperature inversion), and ff at -40 C is the faster.
WAKE_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WAKE_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(WAKE_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.35

# one free site beside every cell keeps conb_1 clear of npc.2
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
