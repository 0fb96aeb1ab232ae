tail dac, tail current noise at code 0 in both bands

.param vdd=1.8 band=0 capcode=8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/tail_dac.spice
.option num_threads=1

vsupply vdd 0 {vdd}

* noise input only, the reference itself is taken as noiseless
iref vdd iref dc 20u ac 1

* logic levels, decoded into the dac's lines as the logic does, long after osc_on rose
vosc_on osc_on_drive 0 {vdd}
vband band 0 {band*vdd}
vt0 t0_drive 0 0
vt1 t1_drive 0 0
vt2 t2_drive 0 0
vt3 t3_drive 0 0

* capcode 8 by default, so the low band's extra leg is on
vc2 c2 0 {vdd*(floor(capcode/4)-2*floor(capcode/8))}
vc3 c3 0 {vdd*floor(capcode/8)}

.include $ROOT/benches/lib/dac_lines.spice
xdut vdd 0 iref base1 base2 extra1 code1_0 code1_1 code1_2 code1_3 code2_0 code2_1 code2_2 code2_3
+ bypass bypass_n tail1 tail2 vbn tail_dac

* tails held at 0.75 V, current sensed as 1 V per A
vhold hold 0 0.75
vsense1 hold tail1 0
vsense2 hold tail2 0
hsense1 sense1 0 vsense1 1
hsense2 sense2 0 vsense2 1

.control
* point 10 of each sweep is 1 MHz
let missing = -1
let tail1_low = missing
let tail1_high = missing
let tail2_high = missing
let found = 1

noise v(sense1) iref dec 10 100k 10meg
setplot previous
set spectrum = $curplot
setplot const
let tail1_low = {$spectrum}.onoise_spectrum[10] * 1e9
let point = {$spectrum}.frequency[10]
if abs(point - 1e6) gt 1
  let found = 0
end

alterparam band=1
reset
noise v(sense1) iref dec 10 100k 10meg
setplot previous
set spectrum = $curplot
setplot const
let tail1_high = {$spectrum}.onoise_spectrum[10] * 1e9
let point = {$spectrum}.frequency[10]
if abs(point - 1e6) gt 1
  let found = 0
end

noise v(sense2) iref dec 10 100k 10meg
setplot previous
set spectrum = $curplot
setplot const
let tail2_high = {$spectrum}.onoise_spectrum[10] * 1e9
let point = {$spectrum}.frequency[10]
if abs(point - 1e6) gt 1
  let found = 0
end

foreach name tail1_low tail1_high tail2_high
  if $name le 0
    echo "error: noise of $name not found"
    let found = 0
  end
end

if found = 1
  let worst = tail1_low
  if tail1_high gt worst
    let worst = tail1_high
  end
  if tail2_high gt worst
    let worst = tail2_high
  end
  echo "tail1_low_na = $&tail1_low"
  echo "tail1_high_na = $&tail1_high"
  echo "tail2_high_na = $&tail2_high"
  echo "worst_na = $&worst"
else
  echo "error: a noise point at 1 MHz is missing"
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
