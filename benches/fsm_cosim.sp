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

* band and capacitor code bits 2 and 3, high band with capcode 12
vband band_src 0 {vdd}
rband band_src band 50
cband band 0 20f
vc2 c2_src 0 0
rc2 c2_src c2 50
cc2 c2 0 20f
vc3 c3_src 0 {vdd}
rc3 c3_src c3 50
cc3 c3 0 20f

* fsm
ainputs [clk rst_n en band c2 c3] [clk_d rst_n_d en_d band_d c2_d c3_d] to_digital
afsm [clk_d rst_n_d en_d above_d band_d c2_d c3_d]
+ [osc_on_d t3_d t2_d t1_d t0_d done_d shortfall_d base1_d base2_d extra1_d
+ code1_3_d code1_2_d code1_1_d code1_0_d code2_3_d code2_2_d code2_1_d code2_0_d bypass_d bypass_n_d]
+ fsm_cosim
.model fsm_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/calibration_fsm_cosim.vvp"] delay=100p
* one threshold, because the bridge outputs unknown between in_low and in_high
* and Verilog takes both 0 to x and x to 1 as a rising clock edge
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* outputs through kit buffers
adrive [osc_on_d t3_d t2_d t1_d t0_d done_d shortfall_d base1_d base2_d extra1_d
+ code1_3_d code1_2_d code1_1_d code1_0_d code2_3_d code2_2_d code2_1_d code2_0_d bypass_d bypass_n_d]
+ [osc_on_u t3_u t2_u t1_u t0_u done_u shortfall_u base1_u base2_u extra1_u
+ code1_3_u code1_2_u code1_1_u code1_0_u code2_3_u code2_2_u code2_1_u code2_0_u bypass_u bypass_n_u]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
xbuf_osc_on osc_on_u 0 0 vdd vdd osc_on sky130_fd_sc_hd__buf_2
xbuf_t3 t3_u 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbuf_t2 t2_u 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbuf_t1 t1_u 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuf_t0 t0_u 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbuf_done done_u 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xbuf_shortfall shortfall_u 0 0 vdd vdd shortfall sky130_fd_sc_hd__buf_2
xbuf_base1 base1_u 0 0 vdd vdd base1 sky130_fd_sc_hd__buf_2
xbuf_base2 base2_u 0 0 vdd vdd base2 sky130_fd_sc_hd__buf_2
xbuf_extra1 extra1_u 0 0 vdd vdd extra1 sky130_fd_sc_hd__buf_2
xbuf_code1_3 code1_3_u 0 0 vdd vdd code1_3 sky130_fd_sc_hd__buf_2
xbuf_code1_2 code1_2_u 0 0 vdd vdd code1_2 sky130_fd_sc_hd__buf_2
xbuf_code1_1 code1_1_u 0 0 vdd vdd code1_1 sky130_fd_sc_hd__buf_2
xbuf_code1_0 code1_0_u 0 0 vdd vdd code1_0 sky130_fd_sc_hd__buf_2
xbuf_code2_3 code2_3_u 0 0 vdd vdd code2_3 sky130_fd_sc_hd__buf_2
xbuf_code2_2 code2_2_u 0 0 vdd vdd code2_2 sky130_fd_sc_hd__buf_2
xbuf_code2_1 code2_1_u 0 0 vdd vdd code2_1 sky130_fd_sc_hd__buf_2
xbuf_code2_0 code2_0_u 0 0 vdd vdd code2_0 sky130_fd_sc_hd__buf_2
xbuf_bypass bypass_u 0 0 vdd vdd bypass sky130_fd_sc_hd__buf_2
xbuf_bypass_n bypass_n_u 0 0 vdd vdd bypass_n sky130_fd_sc_hd__buf_2

* loads of the tail dac switch lines and the output pins
cload_osc_on osc_on 0 20f
cload_t3 t3 0 20f
cload_t2 t2 0 20f
cload_t1 t1 0 20f
cload_t0 t0 0 20f
cload_done done 0 10f
cload_shortfall shortfall 0 10f
cload_base1 base1 0 20f
cload_base2 base2 0 20f
cload_extra1 extra1 0 20f
cload_code1_3 code1_3 0 20f
cload_code1_2 code1_2 0 20f
cload_code1_1 code1_1 0 20f
cload_code1_0 code1_0 0 20f
cload_code2_3 code2_3 0 20f
cload_code2_2 code2_2 0 20f
cload_code2_1 code2_1 0 20f
cload_code2_0 code2_0 0 20f
cload_bypass bypass 0 20f
cload_bypass_n bypass_n 0 20f

* behavioural stand-in for the detector and comparator, in this testbench only and
* outside every IP block, because the deck proves the cosimulation and not the
* analog loop. The amplitude reaches the target from tail code 5 on, and the
* decision is latched on the falling clock edge as the StrongARM latch does.
bcode code 0 v=8*(v(t3)>{vdd/2}) + 4*(v(t2)>{vdd/2}) + 2*(v(t1)>{vdd/2}) + (v(t0)>{vdd/2})
babove above_raw 0 v={vdd}*(v(code)>4.5)*(v(osc_on)>{vdd/2})
aabove [above_raw] [above_raw_d] to_digital
alatch above_raw_d ~clk_d null null above_d null comparator_latch
.model comparator_latch d_dff clk_delay=100p

.control
set num_threads=1
save en osc_on done t3 t2 t1 t0 shortfall base2 extra1 code1_3 code1_2 code1_1 code1_0
+ code2_3 code2_2 code2_1 code2_0 bypass
tran 100p 800n

let t_en = -1
let t_done = -1
let t_on = -1
let t_open = -1
meas tran t_en when v(en)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
meas tran t_on when v(osc_on)=0.9 rise=1
meas tran t_open when v(bypass)=0.9 fall=1
if t_en lt 0 or t_done lt 0 or t_on lt 0 or t_open lt 0
  echo "error: enable, done, osc_on or bypass edge not found"
  quit 1
end
let done_ns = (t_done - t_en) * 1e9
let hold_ns = (t_open - t_on) * 1e9

* read the buffered codes and lines at the end of the run
let last = length(time) - 1
let final_code = 8*(v(t3)[last] gt 0.9) + 4*(v(t2)[last] gt 0.9)
let final_code = final_code + 2*(v(t1)[last] gt 0.9) + (v(t0)[last] gt 0.9)
let code1_final = 8*(v(code1_3)[last] gt 0.9) + 4*(v(code1_2)[last] gt 0.9)
let code1_final = code1_final + 2*(v(code1_1)[last] gt 0.9) + (v(code1_0)[last] gt 0.9)
let code2_final = 8*(v(code2_3)[last] gt 0.9) + 4*(v(code2_2)[last] gt 0.9)
let code2_final = code2_final + 2*(v(code2_1)[last] gt 0.9) + (v(code2_0)[last] gt 0.9)
let base2_final = v(base2)[last] gt 0.9
let extra1_final = v(extra1)[last] gt 0.9
let shortfall_flag = v(shortfall)[last] gt 0.9

echo "done_ns = $&done_ns"
echo "final_code = $&final_code"
echo "shortfall = $&shortfall_flag"
echo "hold_ns = $&hold_ns"
echo "code1_final = $&code1_final"
echo "code2_final = $&code2_final"
echo "base2_final = $&base2_final"
echo "extra1_final = $&extra1_final"
quit 0
.endc

.end
