# ============================================================================
# config.mk    ORFS design configuration of the sequencer
# ============================================================================

ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# VDDL runs from 1.62 to 1.98 V over -40 to 125 C. At 1.60 V the cells are
# slower cold than hot, so the slow corner is ss at -40 C. The fast corner is
# ff at 1.95 V and -40 C, where the registers' clock-to-output is shortest.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

export DIE_AREA          = 0 0 60 60
export CORE_AREA         = 7.36 8.16 52.44 51.68
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES         = 2
