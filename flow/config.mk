# ============================================================================
# config.mk    ORFS design settings of the trim register
# ============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)..)
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME     = ramuf_trim_reg
export DESIGN_NICKNAME = ramuf_trim_reg
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(PROJECT)/rtl/ramuf_trim_reg.sv
export SDC_FILE        = $(FLOW_DIR)constraint.sdc

# Timing corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The die is sized for two each of the stock grid's met4 and met5 straps,
# which lie 27 um apart, so the cells fill only a quarter of the core.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# Tie cell padding
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)conb_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)conb_padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)conb_padding.tcl

# Slack of each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
