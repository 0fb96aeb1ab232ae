RTL_DIR := build/rtl
RTL_SOURCES := rtl/calibration_fsm.sv rtl/calibration_fsm_cosim.sv
FSM_COSIM_DIR := build/work/fsm_cosim

.PHONY: rtl fsm-cosim

rtl: $(RTL_DIR)/calibration_fsm_cosim.vvp

$(RTL_DIR)/calibration_fsm_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_DIR)
	iverilog -g2012 -Wall -s calibration_fsm_cosim -o $@ $(RTL_SOURCES)

# plain ngspice leaves $ROOT alone, so the deck is copied with the root filled in
fsm-cosim: $(RTL_DIR)/calibration_fsm_cosim.vvp
	@mkdir -p $(FSM_COSIM_DIR)
	sed 's|\$$ROOT|$(CURDIR)|g' benches/fsm_cosim.sp > $(FSM_COSIM_DIR)/fsm_cosim.sp
	cd $(FSM_COSIM_DIR) && ngspice -b -o fsm_cosim.log fsm_cosim.sp
	@grep -E '^[a-z][a-z0-9_]* = ' $(FSM_COSIM_DIR)/fsm_cosim.log
