strongarm, offset from a slow input ramp and clock-to-output delay

.param vdd=1.8 vcm=0.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/strongarm.spice
* reltol 1e-4 because the default 1e-3 leaves a numerical offset of about 2 mV
.option num_threads=1 reltol=1e-4

vsupply vdd 0 {vdd}
vground vss 0 0

* 32 mhz clock through a kit buffer, falling edges at 16.675 ns + k * 31.25 ns
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 15.525n 31.25n)
rclock clock_source clock_in 50
xclock clock_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* input difference per decision: -20, +20, -20 mV, then a ramp from -25 to +25 mV over 250 decisions
vdiff diff 0 pwl(0 -0.02 21.675n -0.02 22.675n 0.02 52.925n 0.02 53.925n -0.02 84.175n -0.02
+ 85.175n -0.025 7.922925u 0.025)
bplus plus_source 0 v={vcm}+v(diff)/2
bminus minus_source 0 v={vcm}-v(diff)/2

* source about as stiff as the detector outputs, 1k into 0.25 pf
rplus plus_source inp 1k
rminus minus_source inn 1k
cplus inp vss 0.25p
cminus inn vss 0.25p

xdut vdd vss clk inp inn above strongarm
xload above vss vss vdd vdd above_load sky130_fd_sc_hd__buf_2

.tran 0.1n 7.91u 0 0.5n
.save v(vdd) v(clk) v(above) v(diff)

.control
run
let half = 0.5 * v(vdd)[0]

* a failed measure keeps the old value, so each one starts from a marker
let missing = -1
foreach name delay_rise delay_fall flip offset
  let $name = missing
end

* delays at 20 mV overdrive, decisions 1 and 2
meas tran delay_rise trig v(clk) val=$&half fall=1 from=46n targ v(above) val=$&half rise=1 from=46n > /dev/null
meas tran delay_fall trig v(clk) val=$&half fall=1 from=77n targ v(above) val=$&half fall=1 from=77n > /dev/null

* offset: the ramp value at the decision where above first rises
meas tran flip when v(above)=$&half rise=1 from=100n > /dev/null
if flip > 100n
  let decision = 16.675n + 31.25n * floor((flip - 16.675n) / 31.25n)
  meas tran offset find v(diff) at=$&decision > /dev/null
end

if (flip > 100n) & (delay_rise > 0) & (delay_fall > 0)
  let offset_mv = 1e3 * offset
  let delay_ps = 1e12 * max(delay_rise, delay_fall)
  echo "offset_mv = $&offset_mv"
  echo "delay_ps = $&delay_ps"
else
  echo "error: above never flipped or a delay was not found"
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
