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
    +-----v------+   tailcode, osc_on   +-----------v-----------+
    | tail_dac   |<---------------------| calibration_fsm (SV)  |<-- en, rst_n
    +--+------+--+                      +-----------^-----------+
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
from the `signoff run signoff/jewel_tank.toml` of commit ad2dd25, made by
`.ci/run` in a fresh clone on 2026-12-22. The four drawn core cells
(vco_core, cap_bank, varactor_pair and tail_dac) were simulated as extracted
from their layouts, and the detector, comparator, output buffer and the kit's
buffers as schematics, which the tool reports as "met on the schematic". The
verdict was SIGNOFF OPEN, with one row missed and listed.

| row | limit | worst | where | source |
|---|---|---|---|---|
| coverage_low_end, coverage_high_end | 4.0 and 5.0 GHz reached | 3.879 and 5.169 GHz | ff_cold, ss_hot | extracted core |
| coverage_no_gap | at least 0 MHz | 96.9 MHz | ss_cold | extracted core |
| amplitude (4.0 and 5.0 GHz) | 0.5 to 0.8 V | 0.588 V | ss_cold, 4.0 GHz | extracted core |
| mode_purity | at least 30 dB | 79.3 dB | ff_cold, 5.0 GHz | extracted core |
| calibration | at most 500 ns | 234.4 ns | ss_cold | extracted core, logic in d_cosim |
| phase_noise (estimate) | at most -103 dBc/Hz | -109.2 dBc/Hz | ss_cold | model |
| power | at most 18 mW | 12.34 mW | tt, band 1, capcode 15 | extracted core |
| model_agreement_low, _high | at most 1.5% | 0.90% and 0.38% | ss_cold, tt | model against extracted core |
| function_tt, function | 0.5 to 0.8 V | 0.608 and 0.574 V | tt, ss_cold | extracted core |
| startup | at least 0.1 V | 0.181 V | ss_hot, band 1 | extracted core |
| fsm_bench, fsm_reset | 0 | 0 and 0 | | RTL in Icarus |
| flow_routing, flow_setup, flow_hold | 0, at least 0 ns | 0, 3.20 ns, 0.095 ns | slow and fast | OpenROAD flow |
| phase_noise_stretch, pushing (stretch) | -108 dBc/Hz, 40 MHz/V | -109.2 dBc/Hz, 29.6 MHz/V | ss_cold, ff_cold | model, extracted core |

The project's own rows from the two design reviews are all met except
winding_ratio_low (0.653 at ss_hot against 0.9), which is listed in
signoff/pending with its three recorded attempts. The four planted faults
are caught: the logic without its confirming step by fsm_bench, the
secondary bank's code pins reversed at the top level by model_agreement_high,
a via left out of gm2's tail in vco_core by lvs, and tail_dac's base legs at
half their units by the startup row.

The drawn cells pass their own configurations (signoff/CELL.toml) in the
same `.ci/run`: zero DRC errors, an LVS match, and the startup row on the
extracted cell with the rest as schematic. The wiring column is the
extracted parasitic capacitance that the tool reports.

| cell | area | wiring | startup, worst | verdict |
|---|---|---|---|---|
| vco_core | 1408 um2 | 235 fF | 0.201 V | SIGNOFF PASS |
| cap_bank | 3197 um2 | 186 fF | 0.181 V | SIGNOFF PASS |
| varactor_pair | 1397 um2 | 121 fF | 0.195 V | SIGNOFF PASS |
| tail_dac | 98698 um2 | 6099 fF | 0.197 V | SIGNOFF PASS |

## Run time

One whole-circuit run on the extracted core (400 ns, the calibration logic
in d_cosim, 8 ps maximum step) takes 210 CPU seconds, against the plan's
budget of 2 CPU minutes and 173 s on the schematic. That is the ngspice user
time of the function deck at tt, band 1, capcode 8, run alone from a
`signoff sim` folder of the same commit. The whole `.ci/run` of commit ad2dd25 took about
65 minutes on 8 cores (07:19 to 08:24 by the clock), of which the spec check
of jewel_tank took 3185 s, against an aim of 30 minutes. The edges rows (24
whole-circuit runs with their searches) and the trip rows (180 samples of
about 27 CPU seconds) take most of it. The model bench takes about 2.6 CPU
minutes a corner and the flow about 80 s.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vtune | in | varactor control, 0.3 to 1.5 V |
| band | in | 0 selects the low band, 1 turns Gm2 on for the high band |
| c0 to c3 | in | capacitor code of both windings, 0 is the least capacitance |
| t0 to t3 | in | tail current code, from the calibration logic |
| osc_on | in | 1 runs the tails, 0 stops the oscillator |
| iref | in | 20 uA from the bench reference into the DAC |
| vbias | in | 1.2 V reference for the varactor gates and detector followers |
| vtarget | in | trough reference of the detector's clamps, 0.75 V; a higher vtarget gives a smaller swing |
| clk | in | 32 MHz clock of the comparator and the calibration logic |
| above | out | 1 when the detected amplitude exceeds the target |
| outp, outn | out | buffer outputs into the divider |

The calibration logic (rtl/calibration_fsm.sv) has inputs clk, rst_n, en and
above, and outputs osc_on, tailcode[3:0], done and shortfall. It drives the
analog blocks through sky130_fd_sc_hd__buf_2.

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
