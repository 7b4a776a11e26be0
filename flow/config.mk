# ============================================================================
# config.mk   ORFS design configuration of tumvane_ctrl
# ============================================================================

export PLATFORM         = asap7
export DESIGN_NAME      = tumvane_ctrl
export DESIGN_NICKNAME  = tumvane_ctrl

TUMVANE_ROOT           ?= $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES    = $(sort $(wildcard $(TUMVANE_ROOT)/rtl/*.sv))
export SDC_FILE         = $(TUMVANE_ROOT)/flow/constraint.sdc

# The stock synthesis reads SystemVerilog through Yosys's built-in read_slang
# when SYNTH_HDL_FRONTEND is slang, so no plug-in is loaded and no file is
# converted first.
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Synthesis maps at the slow corner, and every repair after it sees both.
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# ps, over-fixes hold a little because the flow's last slack and a reload
# of the final database differ by a few ps
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0

# Repair the worst 5 % of failing endpoints after the tree, to keep the
# flow within a few CPU minutes on one core.
export TNS_END_PERCENT    = 5
export SKIP_LAST_GASP     = 1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

export OR_SEED           = 1
