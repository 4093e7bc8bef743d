# ORFS configuration of the register logic on sky130hd
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dac_registers
export DESIGN_NICKNAME = dac_registers
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/dac_registers.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The slow libraries sit just under dvdd's 1.62 V at ss and the fast one just under its 1.98 V at ff.
# The slow corner is timed at both ends of the temperature range, and each slow figure is the
# worse of the two.
export CORNERS = slow_hot slow_cold fast
export SLOW_HOT_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
