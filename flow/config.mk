# Pointer logic flow setup

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = delay_control
export DESIGN_NICKNAME = delay_control
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/delay_control.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# Repair both corners, since the stock flow otherwise repairs only the typical one
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Timing repair margins
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
