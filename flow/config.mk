export PLATFORM = asap7
export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/pll_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps at the slow corner; placement, the tree and routing repair both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# DERATE
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/derate.tcl
export PRE_RESIZE_TCL = $(FLOW_DIR)/derate.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/derate.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/derate.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/derate.tcl
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/derate.tcl

# FLOORPLAN
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.60
