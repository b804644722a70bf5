FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nikgam_seq
export DESIGN_NICKNAME = nikgam_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/nikgam_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)nikgam_seq.sdc

# ends of the logic supply, 1.62 to 1.98 V over -20 to 85 C, by the kit's nearest
# libraries (1.60 V at 100 C, 1.95 V at -40 C)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5
