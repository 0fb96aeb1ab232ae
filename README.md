# jewel-tank

jewel-tank is a dual-band transformer-coupled LC VCO for the synthesizer of a
2.4 GHz radio on SKY130. It covers 4.0 to 5.0 GHz continuously from -40 to
125 C and from 1.62 to 1.98 V, and a later divide-by-2 gives quadrature over
2.0 to 2.5 GHz. An always-on NMOS cross-coupled pair (Gm1) drives the primary
of a transformer with equal windings. In the high band a switched pair (Gm2)
senses the primary and drives the secondary in antiphase, so the tank rings in
its odd mode. With equal windings of inductance L and coupling k the two modes
sit at f = 1/(2π·sqrt(LC(1±k))), and no switch is in series with either coil.
A 4-bit tail DAC, a peak detector, a StrongARM comparator and a SystemVerilog
successive-approximation loop set the tail current at start-up to the least
code that reaches the target amplitude.

```
    iref, vbias, vtarget                       clk 32 MHz
          |                                         |
    +-----v------+  13 leg and bypass   +-----------v-----------+
    | tail_dac   |<---------------------| calibration_fsm (SV)  |<-- en, rst_n,
    +--+------+--+  lines               +-----------^-----------+    band, c2, c3
       |tail1 |tail2 (band)                         | above
    +--v------v--+  primary  +---------------+  +---+--------+
    | vco_core   |===========| peak_detector |->| strongarm  |
    | Gm1   Gm2  |           +---------------+  +------------+
    +--+------+--+  primary  +---------------+
       |      |   ===========| output_buffer |--> outp, outn (divider input)
    primary secondary        +---------------+
    cap_bank, varactor_pair on each winding; transformer between them
```

The resonator is a lumped transformer model (spice/transformer.spice): two
centre-tapped windings of 3 nH, coupling 0.17 and a series resistance that
gives Q = 10 at 4.5 GHz on each winding, with no temperature coefficient. It
stays outside the drawn core. Each winding carries a 4-bit cap_mim_m3_1 bank
with nfet_01v8 switches and an nfet_01v8 inversion-mode varactor pair tuned
from 0.3 to 1.5 V. Each bank bit drives its switch gate through a kit buf_4
from vdd and a divider to 0.92 vdd, so a code pin draws only gate current. In the low band a link of two series pfet_01v8 devices
on each side between the windings damps the odd mode, which alone puts
voltage across it. In the high band its gate is driven to vdd, so a crest
must rise a threshold above the supply before the link conducts. The tail DAC's base legs run on their own filtered gate
line, and the low band's extra base leg runs only from capcode 4 up, so the
base current follows the tank. The detector clamps the trough of each
coupled follower gate, so it reads the peak-to-peak swing of each side,
which the tank's common-mode ripple does not move.

The core is drawn in Magic from one Tcl script a cell (layout/): vco_core,
cap_bank, varactor_pair and a common-centroid tail_dac of one unit device in
a ring of dummies. `make layout` writes the GDS under build/layout, and the
picture below is generated from it by `make layout-png`
(doc/generated_core_layout.png, cells from left to right vco_core,
cap_bank, varactor_pair and tail_dac).

![drawn core](doc/generated_core_layout.png)

## Results

doc/datasheet.rst is the reference manual: ports, operating conditions, the
calibration sequence, every row with its limit, worst figure, corner and
source, and the plots made by `make datasheet`. The short table below comes
from the `signoff run signoff/jewel_tank.toml` of commit 603d7a2, made by
`.ci/run` in a fresh clone with an empty HOME on 2026-12-23. The four drawn
core cells (vco_core, cap_bank, varactor_pair and tail_dac) were simulated as
extracted from their layouts with their fingers merged, and the detector,
comparator, output buffer and the kit's buffers as schematics, which the
tool reports as "met on the schematic". The verdict was SIGNOFF OPEN, with
36 of 37 items met and winding_ratio_low listed.

| row | limit | worst | where | source |
|---|---|---|---|---|
| coverage_low_end, coverage_high_end | 4.0 and 5.0 GHz reached | 3.879 and 5.165 GHz | ff_cold, ss_hot | extracted core |
| coverage_no_gap | at least 0 MHz | 97.6 MHz | ss_cold | extracted core |
| amplitude (4.0 and 5.0 GHz) | 0.5 to 0.8 V | 0.606 V | ss_hot, 4.0 GHz | extracted core |
| mode_purity | at least 30 dB | 78.7 dB | ff_cold, 5.0 GHz | extracted core |
| calibration | at most 500 ns | 234.5 ns | ss_cold | extracted core, logic in d_cosim |
| phase_noise (estimate) | at most -103 dBc/Hz | -109.2 dBc/Hz | ss_cold | model |
| power (every source into the IP) | at most 18 mW | 12.15 mW | tt, band 1, capcode 15 | extracted core |
| model_agreement_low, _high | at most 1.5% | 0.90% and 0.35% | ss_cold, tt | model against extracted core |
| function_tt, function | 0.5 to 0.8 V | 0.633 and 0.578 V | tt, ss_cold | extracted core |
| startup | at least 0.1 V | 0.184 V | ss_hot, band 1 | extracted core |
| fsm_bench, fsm_reset | 0 | 0 and 0 | | RTL in Icarus |
| flow_routing, flow_setup, flow_hold | 0, at least 0 ns | 0, 3.28 ns, 0.109 ns | slow and fast | OpenROAD flow |
| phase_noise_stretch, pushing (stretch) | -108 dBc/Hz, 40 MHz/V | -109.2 dBc/Hz, 33.6 MHz/V | ss_cold, ff_cold | model, extracted core |

The project's own rows from the design reviews are all met except
winding_ratio_low, 0.697 at ss_hot against 0.9 in the same run, which is out
of reach for this architecture, printed as unmet with the three records
doc/records/winding_ratio_low_*.rst that its out_of_reach names, and listed
in signoff/pending. The four planted faults are caught: the logic without its
confirming step by fsm_bench (1554 failures), the secondary bank's code pins
reversed at the top level by model_agreement_high (4.3 to 5.1%), a via left
out of gm2's tail in vco_core by lvs, and tail_dac's base legs at half their
units by the startup row (0.06 uV at ss_hot).

The drawn cells pass their own configurations (signoff/CELL.toml) in the
same `.ci/run`: zero DRC errors, an LVS match, and the startup row on the
extracted cell with the rest as schematic. The wiring column is the
extracted parasitic capacitance that the tool reports.

| cell | area | wiring | startup, worst | verdict |
|---|---|---|---|---|
| vco_core | 1408 um2 | 235 fF | 0.203 V | SIGNOFF PASS |
| cap_bank | 3443 um2 | 207 fF | 0.184 V | SIGNOFF PASS |
| varactor_pair | 1397 um2 | 121 fF | 0.197 V | SIGNOFF PASS |
| tail_dac | 82971 um2 | 5498 fF | 0.201 V | SIGNOFF PASS |

## Run time

The sign-off is budgeted in CPU time with eight runs at once, because
`signoff run` keeps eight runs going, and a run among seven others costs
about 1.3 times its CPU alone here. `make check` runs jewel_tank beside the
four drawn cells' configurations, which follow one another, so about 16
runs share the eight cores at first instead of about 50. Every deck ends with
scripts/ngspice_cpu.sh, which prints `cpu_s`, the CPU time of its own ngspice
process, because ngspice's `rusage` reports elapsed time in this build.
`make cpu-table` sums it per bench from build/signoff.

The time comes out of the runs, and every row, corner, sample count and
limit is as before:

- The four drawn cells are simulated from Magic's netlist with the parallel
  fingers merged (scripts/merge_fingers.py, `make extracted`): fingers of one
  model and size on the same gate, bulk and diffusion pair become one device
  with their summed width, nf and junctions, so each tail DAC leg is one
  device a terminal set. The kit's mismatch scales as 1/sqrt(W·L) of the
  device, so a merged leg draws the mismatch of its whole unit count, which
  is the spread of its fingers' mean. The cells' own configurations simulate
  the same merged netlists, and their LVS still reads the layout.
- Every transient deck uses KLU (the .noise decks do not, because KLU
  breaks .noise).
- The tail DAC holds no logic gate. Its decode and bypass hold run in the
  calibration logic, which d_cosim simulates at no transistor cost, and each
  of its 13 lines drives one kit buffer. A whole-circuit run holds 157 MOS
  devices where it held 253, and the function run at tt, band 1 takes 85.8
  CPU s alone where it took 103.2 (doc/design_review.rst, Logic out of the
  tail DAC).
- A calibrated run releases rst_n at 0.3 ns, starts the clock at 1 ns and
  enables at 48.25 ns, half a clock ahead of the third edge, on which osc_on
  rises once the reset synchronizer has let go, so done comes 234.4 ns after
  enable. The function bench stops at 328.25 ns and reads its figures over
  the last 40 ns. The edges bench stops at 388.25 ns and reads the last
  100 ns, which its spectrum needs.
- The edges search aims each run from the tank capacitance of the last one,
  so it needs two or three 10 ns runs where the bisection took three to
  seven, and it runs at a 4 ps step. The current sensitivity that its code 9
  run printed is printed by the model bench at every corner.
- Coverage and the edges search run at a 4 ps step, whose numerical
  frequency error is about 0.1% against 0.05% at 3 ps and the 3% of margin
  at each end of the range.
- A trip sample runs its tank at a 10 ps step and then one search run, whose
  bisection starts from detector states interpolated between two settled
  reference runs, about 10 CPU s where it took about 35.

Each change was run at one corner before and after, and doc/design_review.rst
(Sign-off run time and the next stage) lists both figures.

The whole `.ci/run` of commit 603d7a2, in a fresh clone with an empty HOME on
8 cores, took 1735 s (28.9 minutes), within the aim of 30 minutes, against
1972 s and 13,942 CPU s for commit 21f9baa on the same kind of machine. The
spec check of jewel_tank took 1591 s and its faults 93 s, and the drawn
cells' configurations and the demo ran in turn beside it in 11 minutes. A
second clean-clone run, of commit 3c45d92 (docs and a tidier model bench on
the same circuits), took 1445 s and 9,894 CPU s with the same figures, so
the time varies by about 20% from run to run on one machine. The
table is the `make cpu-table` of the first run (ngspice CPU with eight to sixteen
runs going). The faults' runs are not in it, and nor are Python, the
sign-off tool, Magic, Netgen, OpenROAD and Icarus.

| configuration | bench | runs | CPU s | CPU s a run, mean | largest |
|---|---|---|---|---|---|
| cap_bank | startup | 8 | 356 | 44 | 54 |
| demo | function | 2 | 237 | 118 | 121 |
| jewel_tank | comparator | 4 | 45 | 11 | 14 |
| jewel_tank | coverage | 4 | 1492 | 373 | 384 |
| jewel_tank | dac_step | 4 | 40 | 10 | 12 |
| jewel_tank | detector | 4 | 234 | 58 | 64 |
| jewel_tank | edges | 24 | 3729 | 155 | 200 |
| jewel_tank | flow | 1 | no ngspice run | | |
| jewel_tank | fsm | 1 | no ngspice run | | |
| jewel_tank | function | 20 | 2474 | 124 | 155 |
| jewel_tank | model | 4 | 302 | 75 | 82 |
| jewel_tank | pushing | 5 | 66 | 13 | 16 |
| jewel_tank | startup | 12 | 377 | 31 | 37 |
| jewel_tank | tail_noise | 4 | 3 | 1 | 1 |
| jewel_tank | trip | 180 | 1607 | 9 | 13 |
| tail_dac | startup | 8 | 289 | 36 | 41 |
| varactor_pair | startup | 8 | 330 | 41 | 48 |
| vco_core | startup | 8 | 399 | 50 | 54 |
| all | | 301 | 11979 | | |

A whole-circuit run holds 157 MOS devices: 147 in the analog top with the
four drawn cells' fingers merged (86 of them in tail_dac), one kit buffer for
the clock and four in the divider's load. A function run costs 124 CPU s on
average and 155 at most among seven or more others, within the plan's 3
minutes. The machine is busy throughout, so the wall time follows the total
CPU.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vtune | in | varactor control, 0.3 to 1.5 V |
| band | in | 0 selects the low band, 1 turns Gm2 on for the high band |
| c0 to c3 | in | capacitor code of both windings, 0 is the least capacitance |
| base1, base2, extra1 | in | base legs of tail1 and tail2 and the low band's extra leg, from the calibration logic |
| code1_0 to code1_3, code2_0 to code2_3 | in | code legs of tail1 and tail2, from the calibration logic |
| bypass, bypass_n | in | base-line filter bypass, closed at 1 (bypass_n at 0), from the calibration logic |
| iref | in | 20 uA from the bench reference into the DAC |
| vbias | in | 1.2 V reference for the varactor gates and detector followers |
| vtarget | in | trough reference of the detector's clamps, 0.75 V from a source of at most 200 Ohm, sinking 5.25 to 5.41 uA; a higher vtarget gives a smaller swing |
| clk | in | 32 MHz clock of the comparator and the calibration logic |
| above | out | 1 when the detected amplitude exceeds the target |
| outp, outn | out | buffer outputs into the divider |

The calibration logic (rtl/calibration_fsm.sv) has the ports below. Each of
its 13 DAC lines drives one kit buffer inside tail_dac, sized to the switch it
turns on, so no logic gate is left in the analog cells.

| port | direction | function |
|---|---|---|
| clk | in | 32 MHz clock |
| rst_n | in | reset, asserted asynchronously and left on the second rising edge of clk after rst_n rises |
| en | in | 1 starts a calibration, from the clk domain |
| above | in | comparator decision, read on the rising edge of clk |
| band, c2, c3 | in | band pin and capacitor code bits 2 and 3, asynchronous, each through a two-flop synchronizer |
| osc_on, tailcode[3:0] | out | oscillator on, and the tail code under trial or found |
| done, shortfall | out | search finished, and code 15 still short of the target |
| base1, base2 | out | base legs of tail1 (on with osc_on) and tail2 (on in the high band) |
| extra1 | out | the low band's extra leg on tail1, on from capcode 4 up |
| code1[3:0], code2[3:0] | out | code legs of tail1 and tail2, tail2's in the high band only |
| bypass, bypass_n | out | base-line bypass, closed at 1 (bypass_n at 0) while osc_on is low and for 16 clock cycles after osc_on rises or base2 or extra1 changes |

The vtarget current comes from function runs at band 1 and capcode 8 at the
four corners without mismatch (commit fee5eb3, drawn cells extracted, the
detector from its schematic), read by hand; the datasheet's Calibration
sequence gives each corner and the run.

A band or capacitor code change must lead en by three clock cycles. The bypass
hold is a count of clk, so clk must run while osc_on is high and for 16 cycles
after en rises and after any band or capacitor code change.

The band and code pins are logic levels of vdd. The link's own driver sets
its gate, so a band pin 0.1 V below vdd no longer lets the link conduct
(project row pushing_band_low). The power figure counts every source into
the IP: vdd, the band and code pins and iref (fed from the bench's pin
supply vpins), vbias, vtarget and vtune.

## Use

```
make demo     # whole circuit at tt in both bands, with the calibration logic in d_cosim
make check    # what CI runs: netlists, logic model, pytest, then every configuration at once
make sim BENCH=coverage CORNER=ss_hot     # one bench at one corner while designing
make sim BENCH=edges CORNER=tt SIM_ARGS='--samples 0 --at fghz=4.0,5.0'
make layout   # the drawn cells, build/layout/CELL.gds and .mag
make cpu-table    # ngspice CPU of each bench in the last sign-off runs under build/signoff
make crossings    # each block's shortest bench at the crossings of the ranges, outside CI
make layout-png   # doc/generated_core_layout.png from the drawn cells
make flow         # the calibration logic through the stock OpenROAD flow, build/flow
make amplitude-tables   # model runs at four corners, then verif/amplitude_tables.txt
make datasheet    # the datasheet's runs under build/datasheet, then doc/generated_*.png
make results-table SIGNOFF_REPORT=build/signoff/jewel_tank/report.json   # doc/generated_results.rst
```

`make demo` prints frequency (`f_ghz`), amplitude (`amp_v`), done time
(`done_ns`) and supply power (`power_mw`) for both bands at capcode 8. `make
check` is the project's test command, and `.ci/run` calls it after it installs
a Python environment (build/venv) with numpy, pytest and matplotlib. The
plots and the results table use that environment. verif/amplitude_tables.txt
and the doc/generated_* files are generated, and each says by what.

Sign-off needs the `signoff` command, a tool of this project's environment
alongside xschem, ngspice 45 with XSPICE, Icarus Verilog 13, Magic, Yosys,
OpenROAD with the stock flow under FLOW_HOME, KLayout and the sky130A PDK
under PDK_ROOT. The last line of each `signoff run` is its verdict, and
`make check` prints the five runs' logs one after another once all have
ended (build/check/CONFIG.log). Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list in signoff/pending, which CI prints, with its reason and best
figure.
