current_design calibration_fsm

set clk_period 31.25

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# io budget
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max [expr $clk_period * 0.2] [get_ports {en rst_n band c2 c3}]
set_output_delay -clock clk [expr $clk_period * 0.2] [all_outputs]

# en comes from the clk domain, so hold is checked against a source that
# changes right at the edge
set_input_delay -clock clk -min 0 [get_ports {en rst_n band c2 c3}]

# band, c2, c3 and rst_n are asynchronous and reach only the first flop of
# their synchronizers (rst_n the clears of the reset synchronizer), so those
# paths are not timed
set_false_path -from [get_ports {band c2 c3 rst_n}]

# the comparator fires on the falling edge, and its decision (7.72 ns at
# ss_cold) is read on the next rising edge
set_input_delay -clock clk -clock_fall 10.0 [get_ports above]
