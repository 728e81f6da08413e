# sustileclock_ctrl on asap7

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM    = asap7
export DESIGN_NAME = sustileclock_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# The kit's full-adder cells are slow at the slow corner. Left to ABC as gates, the TDC decoder's
# count of 40 ones settles about 450 ps sooner, so no adder map is given.
export ADDER_MAP_FILE =

# Timing corners
# Synthesis maps at the slow Liberty; every later repair and report sees both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Repair
# Hold is repaired to 20 ps above zero at both corners. Setup repair takes the worst 5% of the
# failing endpoints for at most 50 iterations a stage, so that a badly constrained run ends with
# its slack reported rather than after hours of buffering.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT    = 5
export SKIP_LAST_GASP     = 1
export REPAIR_ITERATIONS  = 50
export PRE_FLOORPLAN_TCL     = $(FLOW_DIR)repair_bound.tcl
export PRE_CTS_TCL           = $(FLOW_DIR)repair_bound.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(FLOW_DIR)repair_bound.tcl
