ADC8_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = adc8_core
export DESIGN_NICKNAME = adc8_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ADC8_ROOT)/rtl/adc8_sequencer.sv \
                       $(ADC8_ROOT)/rtl/adc8_correction.sv \
                       $(ADC8_ROOT)/rtl/adc8_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ADC8_ROOT)/flow/adc8_logic.sdc

# CORNERS
# Both ends lie outside the supply and temperature range of the macro.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

export HOLD_SLACK_MARGIN = 0.1
