# =============================================================================
# config.mk            stock flow settings for the conversion control
# =============================================================================

export DESIGN_NAME     = oneslope_ctrl
export DESIGN_NICKNAME = oneslope_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ONESLOPE_ROOT)/logic/oneslope_ctrl.sv
export SDC_FILE           = $(ONESLOPE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# The stock flow repairs one corner unless both are named.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 1.0

# One thread, as every run of the sign-off
export NUM_CORES = 1
