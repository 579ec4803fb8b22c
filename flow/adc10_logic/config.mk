LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = adc10_logic
export DESIGN_NICKNAME = adc10_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/adc10_ctrl.sv \
                       $(LOGIC_ROOT)/rtl/adc10_correct.sv \
                       $(LOGIC_ROOT)/rtl/adc10_logic.sv
export SDC_FILE = $(LOGIC_ROOT)/flow/adc10_logic/constraint.sdc

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LOGIC_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

export NUM_CORES = 1
