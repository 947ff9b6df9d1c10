# ============================================================================
# config.mk  stock flow settings of the conversion control logic
# ============================================================================

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SKY130_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = ntcsar_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ntcsar_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/ntcsar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.6

# The flow repairs both corners that are signed off, so hold is fixed at
# the fast corner and setup at the slow one.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
