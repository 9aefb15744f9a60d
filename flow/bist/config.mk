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

# ------------------------------------------------------------------------------
# Routing tracks
# ------------------------------------------------------------------------------
# The platform's track script puts the vertical Metal2 and Metal4 tracks at
# 0.42 um against the 0.48 um site and the horizontal tracks at 0.48 um
# against the 3.78 um row, so almost every placed cell meets the tracks at
# its own offset: the router's pin access found 390 unique instances of 572
# and took 130 s, twice (global and detailed route). tracks.tcl makes the
# tracks at the technology LEF's own pitches (Metal2 0.48 um, Metal1 0.42
# um), which line up with the site and the row: 55 unique instances, 16 s
# each time (hand run of the flow, design notes, self-test controller).
export MAKE_TRACKS        = $(BIST_FLOW_DIR)/tracks.tcl
