tail dac, code steps and static currents

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/tail_dac.spice
.option num_threads=1

vsupply vdd 0 {vdd}
iref vdd iref dc 20u

* code 0, 15, 7, 8, 4 in the high band, then code 0 in the low band, then off
vt0 t0_drive 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
vt1 t1_drive 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
vt2 t2_drive 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd} 500n {vdd} 500.1n 0)
vt3 t3_drive 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
vband band 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
vosc_on osc_on_drive 0 pwl(0 {vdd} 600n {vdd} 600.1n 0)

* capcode 4, so the low band's extra leg is on
vc2 c2 0 {vdd}
vc3 c3 0 0

.include $ROOT/benches/lib/dac_lines.spice
xdut vdd 0 iref base1 base2 extra1 code1_0 code1_1 code1_2 code1_3 code2_0 code2_1 code2_2 code2_3
+ bypass bypass_n tail1 tail2 vbn tail_dac

* six units on vbn for the detector's sinks
xvbnload bleed vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
vbleed bleed 0 0.8

* each pair as it sits at the crossing, gates and drains at the centre tap,
* on its own supply so that the supply current is the tail current
vcore1 core1 0 {vdd}
xgm1a core1 core1 tail1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xgm1b core1 core1 tail1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
vcore2 core2 0 {vdd}
xgm2a core2 core2 tail2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xgm2b core2 core2 tail2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

.save i(vcore1) i(vcore2)

.control
tran 50p 700n

let tail1_current = -i(vcore1)
let tail2_current = -i(vcore2)

* a failed measure keeps the old value, so each one starts from a marker
let missing = -1e9
foreach name code0_tail1 code0_tail2 code15_tail1 code15_tail2 after8_tail1 after8_tail2 settled8_tail1 settled8_tail2 after4_tail1 after4_tail2 settled4_tail1 settled4_tail2 low_tail1 off_tail1 off_tail2
  let $name = missing
end

meas tran code0_tail1 find tail1_current at=95n > /dev/null
meas tran code0_tail2 find tail2_current at=95n > /dev/null
meas tran code15_tail1 find tail1_current at=195n > /dev/null
meas tran code15_tail2 find tail2_current at=195n > /dev/null
meas tran after8_tail1 find tail1_current at=312n > /dev/null
meas tran after8_tail2 find tail2_current at=312n > /dev/null
meas tran settled8_tail1 find tail1_current at=395n > /dev/null
meas tran settled8_tail2 find tail2_current at=395n > /dev/null
meas tran after4_tail1 find tail1_current at=412n > /dev/null
meas tran after4_tail2 find tail2_current at=412n > /dev/null
meas tran settled4_tail1 find tail1_current at=495n > /dev/null
meas tran settled4_tail2 find tail2_current at=495n > /dev/null
meas tran low_tail1 find tail1_current at=595n > /dev/null
meas tran off_tail1 find tail1_current at=695n > /dev/null
meas tran off_tail2 find tail2_current at=695n > /dev/null

let found = 1
foreach name code0_tail1 code0_tail2 code15_tail1 code15_tail2 after8_tail1 after8_tail2 settled8_tail1 settled8_tail2 after4_tail1 after4_tail2 settled4_tail1 settled4_tail2 low_tail1 off_tail1 off_tail2
  if $name = missing
    echo "error: measure $name failed"
    let found = 0
  end
end

* worst tail 12 ns after each step
if found = 1
  let step_7_8 = abs(after8_tail1 - settled8_tail1) / settled8_tail1 * 100
  let step_7_8_tail2 = abs(after8_tail2 - settled8_tail2) / settled8_tail2 * 100
  if step_7_8_tail2 > step_7_8
    let step_7_8 = step_7_8_tail2
  end
  let step_8_4 = abs(after4_tail1 - settled4_tail1) / settled4_tail1 * 100
  let step_8_4_tail2 = abs(after4_tail2 - settled4_tail2) / settled4_tail2 * 100
  if step_8_4_tail2 > step_8_4
    let step_8_4 = step_8_4_tail2
  end

  let code0_tail1 = code0_tail1 * 1e3
  let code15_tail1 = code15_tail1 * 1e3
  let code0_tail2 = code0_tail2 * 1e3
  let code15_tail2 = code15_tail2 * 1e3
  let low_tail1 = low_tail1 * 1e3
  let off = (off_tail1 + off_tail2) * 1e6

  echo "step_7_8_error_pct = $&step_7_8"
  echo "step_8_4_error_pct = $&step_8_4"
  echo "tail1_code0_ma = $&code0_tail1"
  echo "tail1_code15_ma = $&code15_tail1"
  echo "tail2_code0_ma = $&code0_tail2"
  echo "tail2_code15_ma = $&code15_tail2"
  echo "tail1_low_code0_ma = $&low_tail1"
  echo "off_ua = $&off"
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
