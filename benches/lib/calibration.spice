* calibration logic in d_cosim, with the bench's reset and enable
* drives osc_on_drive and t0_drive to t3_drive into the harness's kit buffers

* reset and enable soon after power-up, enable changed half a clock ahead of
* the first rising edge, which the clock's start sets
.param clock_ns=19.25
vreset_source reset_ref 0 pwl(0 0 2n 0 2.1n {vdd})
rreset_source reset_ref rst_n 1k
venable_source enable_ref 0 pwl(0 0 4n 0 4.1n {vdd})
renable_source enable_ref en 1k

* one threshold, because the bridge reads unknown between in_low and in_high
* and the logic takes both 0 to x and x to 1 as a rising clock edge
acalibration_in [clk rst_n en above] [clk_d rst_n_d en_d above_d] calibration_in
.model calibration_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

afsm [clk_d rst_n_d en_d above_d] [osc_on_d t3_d t2_d t1_d t0_d done_d shortfall_d] calibration_fsm
.model calibration_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration_fsm_cosim.vvp"] delay=100p

acalibration_out [osc_on_d t3_d t2_d t1_d t0_d done_d shortfall_d]
+ [osc_on_drive t3_drive t2_drive t1_drive t0_drive done shortfall] calibration_out
.model calibration_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
