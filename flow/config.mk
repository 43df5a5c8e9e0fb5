# ============================================================================
#  config.mk : liftring_ctrl on the stock ORFS asap7 flow
# ============================================================================
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM           = asap7
export DESIGN_NAME        = liftring_ctrl
export DESIGN_NICKNAME    = liftring_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Synthesis on the slow library, repair at both corners
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# Repair margins
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20
