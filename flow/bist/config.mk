# ==============================================================================
# config.mk  ORFS design configuration of the March C- controller
# ==============================================================================

BIST_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BIST_ROOT     := $(abspath $(BIST_FLOW_DIR)/../..)

export DESIGN_NAME        = lcm_bist
export DESIGN_NICKNAME    = bist
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(BIST_ROOT)/rtl/lcm_bist.sv
export SDC_FILE           = $(BIST_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS            = slow fast

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The die and core are fixed rather than derived from CORE_UTILIZATION, so
# the core stays wide enough for two TopMetal straps at the platform's
# 75.6 um pitch whatever synthesis gives.
export DIE_AREA           = 0 0 180 180
export CORE_AREA          = 20 20 160 160
export PLACE_DENSITY      = 0.60
