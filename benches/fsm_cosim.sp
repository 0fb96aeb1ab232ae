calibration fsm in d_cosim, smoke test

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}

* clock, reset and enable
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
rclk clk_src clk 50
cclk clk 0 20f
vrst rst_n_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_n_src rst_n 50
crst rst_n 0 20f
ven en_src 0 pwl(0 0 100n 0 100.1n {vdd})
ren en_src en 50
cen en 0 20f

* fsm
aclock [clk rst_n en] [clk_d rst_n_d en_d] to_digital
afsm [clk_d rst_n_d en_d above_d]
+ [osc_on_d code3_d code2_d code1_d code0_d done_d shortfall_d] fsm_cosim
.model fsm_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/calibration_fsm_cosim.vvp"] delay=100p
* one threshold, because the bridge outputs unknown between in_low and in_high
* and Verilog takes both 0 to x and x to 1 as a rising clock edge
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* outputs through kit buffers
adrive [osc_on_d code3_d code2_d code1_d code0_d done_d shortfall_d]
+ [osc_on_u code3_u code2_u code1_u code0_u done_u shortfall_u] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
xbuf_osc_on osc_on_u 0 0 vdd vdd osc_on sky130_fd_sc_hd__buf_2
xbuf_code3 code3_u 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_u 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_u 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 code0_u 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_done done_u 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xbuf_shortfall shortfall_u 0 0 vdd vdd shortfall sky130_fd_sc_hd__buf_2

* loads of the tail dac gate lines and the output pins
cload_osc_on osc_on 0 20f
cload_code3 code3 0 20f
cload_code2 code2 0 20f
cload_code1 code1 0 20f
cload_code0 code0 0 20f
cload_done done 0 10f
cload_shortfall shortfall 0 10f

* behavioural stand-in for the detector and comparator, in this testbench only and
* outside every IP block, because the deck proves the cosimulation and not the
* analog loop. The amplitude reaches the target from tail code 5 on, and the
* decision is latched on the falling clock edge as the StrongARM latch does.
bcode code 0 v=8*(v(code3)>{vdd/2}) + 4*(v(code2)>{vdd/2}) + 2*(v(code1)>{vdd/2}) + (v(code0)>{vdd/2})
babove above_raw 0 v={vdd}*(v(code)>4.5)*(v(osc_on)>{vdd/2})
aabove [above_raw] [above_raw_d] to_digital
alatch above_raw_d ~clk_d null null above_d null comparator_latch
.model comparator_latch d_dff clk_delay=100p

.control
set num_threads=1
save en done code3 code2 code1 code0 shortfall
tran 100p 500n

let t_en = -1
let t_done = -1
meas tran t_en when v(en)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
if t_en lt 0 or t_done lt 0
  echo "error: enable or done edge not found"
  quit 1
end
let done_ns = (t_done - t_en) * 1e9

* read the buffered code at the end of the run
let last = length(time) - 1
let final_code = 8*(v(code3)[last] gt 0.9) + 4*(v(code2)[last] gt 0.9)
let final_code = final_code + 2*(v(code1)[last] gt 0.9) + (v(code0)[last] gt 0.9)
let shortfall_flag = v(shortfall)[last] gt 0.9

echo "done_ns = $&done_ns"
echo "final_code = $&final_code"
echo "shortfall = $&shortfall_flag"
quit 0
.endc

.end
