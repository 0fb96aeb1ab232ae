peak_detector against a known tank swing, with the strongarm as its load

.param vdd=1.8 vbias=1.2 vtarget_set=0.74
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/peak_detector.spice
.include ../build/netlist/strongarm.spice
* reltol 1e-4 because the default 1e-3 leaves the comparator a numerical offset of about 2 mV
.option num_threads=1 reltol=1e-4

vsupply vdd 0 {vdd}
vground vss 0 0

* separate supply for the detector current
vsupply_detector vdd_detector 0 {vdd}

* references
vbias_source bias_source 0 {vbias}
rbias bias_source vbias 100
cbias vbias vss 1p
ibn vdd vbn 20u
xunit vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* peak amplitude per side, changed 1 ns after rising clock edges (1.05 ns + k * 31.25 ns):
* 0.25, 0.31 and 0.40 V with vtarget at vbias less the peak-to-peak swing, then 0.31 V with vtarget
* 50 mV up and back, 0.31 V with 5% up and back down at a fixed vtarget,
* then vtarget at vtarget_set and a ramp from 0.29 to 0.33 V over 40 decisions
vamplitude amplitude 0 pwl(0n 0.25 94.8n 0.25 95.8n 0.31 157.3n 0.31 158.3n 0.4 219.8n 0.4 220.8n 0.31
+ 282.3n 0.31 283.3n 0.3255 344.8n 0.3255 345.8n 0.31 407.3n 0.31 408.3n 0.29 469.8n 0.29 1719.8n 0.33)
voffset offset 0 pwl(0n 0.5 94.8n 0.5 95.8n 0.62 157.3n 0.62 158.3n 0.8 219.8n 0.8 220.8n 0.57
+ 250.8n 0.57 251.8n 0.62 407.3n 0.62 408.3n {vbias-vtarget_set})
etarget bias_source target_source offset 0 1
rtarget target_source vtarget 100
ctarget vtarget vss 1p

* tank at 4.5 ghz around the centre tap, 10 ohm per side
btank_p tank_p 0 v={vdd}+v(amplitude)*sin(2*pi*4.5e9*time)
btank_n tank_n 0 v={vdd}-v(amplitude)*sin(2*pi*4.5e9*time)
rtank_p tank_p inp 10
rtank_n tank_n inn 10

xdut vdd_detector vss inp inn vbias vtarget vbn det rep peak_detector

* comparator as in the calibration, falling clock edges at 16.675 ns + k * 31.25 ns
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 15.525n 31.25n)
rclock clock_source clock_in 50
xclock clock_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xcomparator vdd vss clk det rep above strongarm
xload above vss vss vdd vdd above_load sky130_fd_sc_hd__buf_2

.tran 20p 1740n
.save v(vdd) v(det) v(rep) v(vbias) v(amplitude) v(above) v(tank_p) v(inp) i(vsupply_detector)

.control
run

* a failed measure keeps the old value, so each one starts from a marker
let missing = -1e9
foreach name d2 r2 d4 r4 d6 r6 d7 d8 d9 d10 d11 d12 bias charge current flip amplitude_flip
  let $name = missing
end

* det and rep averaged over four tank cycles before the falling clock edge of period k
foreach k 2 4 6 7 8 9 10 11 12
  let stop = 16.575n + $k * 31.25n
  let start = stop - 0.88889n
  meas tran d$k avg v(det) from=$&start to=$&stop > /dev/null
  meas tran r$k avg v(rep) from=$&start to=$&stop > /dev/null
end
meas tran bias avg v(vbias) from=100n to=140n > /dev/null

* load: quadrature part of the tank current over 45 cycles at 0.31 V
let quadrature = (v(tank_p) - v(inp)) / 10 * cos(2 * pi * 4.5e9 * time)
meas tran charge integ quadrature from=128n to=138n > /dev/null
meas tran current avg i(vsupply_detector) from=128n to=138n > /dev/null

* first decision on the ramp where above rises
let half = 0.5 * v(vdd)[0]
meas tran flip when v(above)=$&half rise=1 from=480n > /dev/null
if flip > 480n
  let decision = 16.675n + 31.25n * floor((flip - 16.675n) / 31.25n)
  meas tran amplitude_flip find v(amplitude) at=$&decision > /dev/null
end

let found = 1
foreach name d2 r2 d4 r4 d6 r6 d7 d8 d9 d10 d11 d12 bias charge current flip amplitude_flip
  if $name = missing
    echo "error: measure $name failed"
    let found = 0
  end
end

if found = 1
  let error_mv = 1e3 * (d4 - r4)
  let error_low_mv = 1e3 * (d2 - r2)
  let error_high_mv = 1e3 * (d6 - r6)
  * rep stands for the comparator's common mode, because det meets it at the trip
  let det_cm_v = r4
  let vtarget_v = bias - 0.62 + 0.05 * (r4 - d4) / (d7 - d4)
  let peak_error_mv = 1e3 * (amplitude_flip - 0.31)
  let track_up_pct = 100 * (d10 - d9) / (d10 - d8)
  let track_down_pct = 100 * (d12 - d11) / (d12 - d10)
  let load_ff = 1e15 * 2 * charge / (10n * 2 * pi * 4.5e9 * 0.31)
  let current_ua = -1e6 * current
  echo "error_mv = $&error_mv"
  echo "error_low_mv = $&error_low_mv"
  echo "error_high_mv = $&error_high_mv"
  echo "det_cm_v = $&det_cm_v"
  echo "vtarget_v = $&vtarget_v"
  echo "peak_error_mv = $&peak_error_mv"
  echo "track_up_pct = $&track_up_pct"
  echo "track_down_pct = $&track_down_pct"
  echo "load_ff = $&load_ff"
  echo "current_ua = $&current_ua"
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
