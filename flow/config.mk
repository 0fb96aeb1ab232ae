export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = calibration_fsm
export DESIGN_NICKNAME = calibration_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/calibration_fsm.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# yosys's own reader refuses the constant struct of the register set
export SYNTH_HDL_FRONTEND = slang

# the SDC is in ns, and abc wants ps
export ABC_CLOCK_PERIOD_IN_PS = 31250

# corners
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
ifneq ($(words $(wildcard $(SLOW_LIB_FILES) $(FAST_LIB_FILES))),2)
  $(error no sky130_fd_sc_hd Liberty under $(SC_LIB_DIR), check PDK_ROOT)
endif
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10.12 10.88 69.92 68.0
export PLACE_DENSITY = 0.35

# route
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
