# ==============================================================================
# config.mk: ORFS design configuration of the wake sequencer
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/wake_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The kit's half-adder chain for the block counter's decrement misses setup
# at the slow corner, so ABC maps the arithmetic from generic gates instead.
export ADDER_MAP_FILE =

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# The stock flow repairs only the corner that it is given, so both are named.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.4
