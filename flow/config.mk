# =============================================================================
# config.mk  ORFS settings for the calibration logic
# =============================================================================

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME     = snarl_cal
export DESIGN_NICKNAME = snarl_cal
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ROOT_DIR)/rtl/snarl_cal.sv
export SDC_FILE      = $(ROOT_DIR)/flow/constraint.sdc
export SNARL_SDC     = $(SDC_FILE)

# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------
# ORFS reads the SDC period as picoseconds, so give the 250 ns clock here.
export ABC_CLOCK_PERIOD_IN_PS = 250000
export ABC_AREA               = 1
export SYNTH_HIERARCHICAL     = 0

# The kit's inv_1 and inv_2 leak three times as much as clkinv_1 of the
# same area, and its ha_1 more than the gates that ABC builds an adder
# from, so inverters map to clkinv cells and adders stay with ABC.
export DONT_USE_CELLS = sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2
export ADDER_MAP_FILE =

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The flow repairs against one slow and one fast view. At 1.6 V the cold slow
# view is the slower one, and the bench times ss_100C_1v60 as well.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export DIE_AREA      = 0 0 170 170
export CORE_AREA     = 5 5 165 165
export PLACE_DENSITY = 0.45

export PRE_RESIZE_TCL        = $(ROOT_DIR)/flow/tie_padding.tcl
export PRE_DETAIL_PLACE_TCL  = $(ROOT_DIR)/flow/tie_padding.tcl
export PRE_CTS_TCL           = $(ROOT_DIR)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(ROOT_DIR)/flow/tie_padding.tcl
export PRE_FILLCELL_TCL      = $(ROOT_DIR)/flow/tie_padding.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
# The tree builder picks clkbuf_16 by default. Small buffers drive 129 flops at
# 4 MHz easily and leak far less.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ROOT_DIR)/flow/post_cts.tcl
