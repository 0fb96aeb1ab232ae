* calibration logic in d_cosim, with the bench's reset and enable
* drives the tail dac's lines, and the code and flags that the bench reads

* reset released before the first clock edge, so the logic leaves its reset
* synchronizer on the second edge; enable changed half a clock ahead of the
* third edge, on which osc_on rises
.param clock_ns=1
vreset_source reset_ref 0 pwl(0 0 0.2n 0 0.3n {vdd})
rreset_source reset_ref rst_n 1k
venable_source enable_ref 0 pwl(0 0 48.25n 0 48.35n {vdd})
renable_source enable_ref en 1k

* one threshold, because the bridge reads unknown between in_low and in_high
* and the logic takes both 0 to x and x to 1 as a rising clock edge
acalibration_in [clk rst_n en above band c2 c3] [clk_d rst_n_d en_d above_d band_d c2_d c3_d] calibration_in
.model calibration_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

afsm [clk_d rst_n_d en_d above_d band_d c2_d c3_d]
+ [osc_on_d t3_d t2_d t1_d t0_d done_d shortfall_d base1_d base2_d extra1_d
+ code1_3_d code1_2_d code1_1_d code1_0_d code2_3_d code2_2_d code2_1_d code2_0_d bypass_d bypass_n_d]
+ calibration_fsm
.model calibration_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration_fsm_cosim.vvp"] delay=100p

acalibration_out [osc_on_d t3_d t2_d t1_d t0_d done_d shortfall_d base1_d base2_d extra1_d
+ code1_3_d code1_2_d code1_1_d code1_0_d code2_3_d code2_2_d code2_1_d code2_0_d bypass_d bypass_n_d]
+ [osc_on t3 t2 t1 t0 done shortfall base1 base2 extra1
+ code1_3 code1_2 code1_1 code1_0 code2_3 code2_2 code2_1 code2_0 bypass bypass_n] calibration_out
.model calibration_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
