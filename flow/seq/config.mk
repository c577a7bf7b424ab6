# ==============================================================================
# config.mk  ORFS setup of the power-mode sequencer
# ==============================================================================

SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/../..)
SEQ_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = ammportfile_seq
export DESIGN_NICKNAME = ammportfile_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/ammportfile_seq.sv
export SDC_FILE      = $(SEQ_FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The macro's slow corner is 1.5 V at -40 C. The kit has no 1.5 V library,
# so the nearest one below it is used.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
