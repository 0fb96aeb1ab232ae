* tail dac lines as the calibration logic decodes them, for benches that hold a tail code
* reads osc_on_drive, t0_drive to t3_drive, band, c2 and c3 as logic levels

alines_in [osc_on_drive t0_drive t1_drive t2_drive t3_drive band c2 c3]
+ [line_on line_t0 line_t1 line_t2 line_t3 line_band line_c2 line_c3] lines_in
.model lines_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model lines_and d_and rise_delay=1p fall_delay=1p
.model lines_or d_or rise_delay=1p fall_delay=1p

* decode
aline_base2 [line_on line_band] line_base2 lines_and
aline_code_high [line_c2 line_c3] line_code_high lines_or
aline_extra1 [line_on ~line_band line_code_high] line_extra1 lines_and
aline_code1_0 [line_on line_t0] line_code1_0 lines_and
aline_code1_1 [line_on line_t1] line_code1_1 lines_and
aline_code1_2 [line_on line_t2] line_code1_2 lines_and
aline_code1_3 [line_on line_t3] line_code1_3 lines_and
aline_code2_0 [line_base2 line_t0] line_code2_0 lines_and
aline_code2_1 [line_base2 line_t1] line_code2_1 lines_and
aline_code2_2 [line_base2 line_t2] line_code2_2 lines_and
aline_code2_3 [line_base2 line_t3] line_code2_3 lines_and

* the logic's hold of 16 cycles of the 32 MHz clock: the bypass stays closed while
* osc_on is low and until 500 ns after the last change of base2 or extra1, because
* the inertial delay drops a pending release whenever another change comes first;
* at an operating point nothing has moved, so the bypass starts open where osc_on is high
aline_base2_shadow line_base2 line_base2_shadow lines_shadow
aline_extra1_shadow line_extra1 line_extra1_shadow lines_shadow
.model lines_shadow d_buffer rise_delay=10p fall_delay=10p
aline_base2_moved [line_base2 line_base2_shadow] line_base2_moved lines_xor
aline_extra1_moved [line_extra1 line_extra1_shadow] line_extra1_moved lines_xor
.model lines_xor d_xor rise_delay=1p fall_delay=1p
aline_moved [line_base2_moved line_extra1_moved ~line_on] line_moved lines_or
aline_held line_moved line_held lines_hold
.model lines_hold d_buffer rise_delay=1p fall_delay=500n inertial_delay=true
aline_bypass_n [line_on ~line_held] line_bypass_n lines_and
aline_bypass line_bypass_n line_bypass lines_not
.model lines_not d_inverter rise_delay=1p fall_delay=1p

alines_out [line_on line_base2 line_extra1 line_code1_0 line_code1_1 line_code1_2 line_code1_3
+ line_code2_0 line_code2_1 line_code2_2 line_code2_3 line_bypass line_bypass_n]
+ [base1 base2 extra1 code1_0 code1_1 code1_2 code1_3 code2_0 code2_1 code2_2 code2_3 bypass bypass_n] lines_out
.model lines_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
