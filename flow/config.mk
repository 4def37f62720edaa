# ============================================================================
# config.mk   Sequencer through the stock sky130hd flow
# ============================================================================

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Timed and repaired at the slow and fast corners of the supply range
LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
