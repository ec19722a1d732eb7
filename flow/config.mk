# dahtex_ctrl on asap7, for the stock flow under $(FLOW_HOME)
export PLATFORM           = asap7
export DESIGN_NAME        = dahtex_ctrl
export DESIGN_NICKNAME    = dahtex

export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(DESIGN_DIR)/../rtl
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's default corner is the fast one, so synthesis is pointed at the slow one.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# repair margins in ps
# Hold is repaired on the global route's parasitics, and the routed block's extraction took 1.4 to
# 1.6 ps from the repaired paths, so the repair aims 2 ps above the 25 ps wanted after routing.
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 27

# The REF domain's half-cycle paths from the falling-edge count sample are the tightest logic.
export ABC_CLOCK_PERIOD_IN_PS = 2000
