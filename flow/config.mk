# ============================================================================
# config.mk - stock OpenROAD flow settings for the self-test
# ============================================================================

BIST_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = westor_bist
export DESIGN_NICKNAME    = westor_bist
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(BIST_HOME)/rtl/westor_bist.sv
export SDC_FILE           = $(BIST_HOME)/flow/westor_bist.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION   = 40

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit has no 125 C view. The flow repairs the cold ss view at 1.60 V
# for the slow corner and the cold ff view at 1.95 V for the fast one, and
# the script then times setup and hold in both views of each side.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
