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
from 0.3 to 1.5 V. In the low band a link of two series pfet_01v8 devices
on each side between the windings damps the odd mode, which alone puts
voltage across it. In the high band its gate sits at vdd and the midpoint
charges to a crest less a threshold, which holds the link off at the crests
above the supply. The tail DAC's base legs run on their own filtered gate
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

Every figure below comes from the schematic (the core is not drawn yet), in
the `signoff run signoff/jewel_tank.toml` of 2026-12-21 made by `.ci/run` in
a fresh clone of this commit's circuits. The edges rows ran three fixed-seed
mismatch samples at each corner. Corners are tt (1.8 V, 27 C), ss_cold and
ss_hot (1.62 V, -40 and 125 C, res and cap high) and ff_cold (1.98 V, -40 C,
res and cap low).

| row | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| coverage_low_end | at most 4.0 GHz | 3.918 GHz | ff_cold | 3.490 to 3.918 | met |
| coverage_high_end | at least 5.0 GHz | 5.137 GHz | ss_hot | 5.137 to 5.673 | met |
| coverage_no_gap | at least 0 MHz | 108.6 MHz | ss_cold | 108.6 to 135.0 | met |
| amplitude (4.0 and 5.0 GHz) | 0.5 to 0.8 V | 0.533 V | ss_hot, 4.0 GHz, sample 3 | 0.533 to 0.656 | met |
| mode_purity | at least 30 dB | 77.5 dB | ss_cold, 5.0 GHz, sample 2 | 77.5 to 86.3 | met |
| calibration | at most 500 ns | 234.4 ns | ss_cold | 234.3 to 234.4 | met |
| power | at most 18 mW | 11.38 mW | tt, band 1, capcode 15 | 7.79 to 11.38 | met |
| function_tt | 0.5 to 0.8 V | 0.599 V | tt, band 0 | 0.599 to 0.608 | met |
| function | 0.5 to 0.8 V | 0.544 V | ss_hot, band 0 | 0.544 to 0.670 | met |
| startup | at least 0.1 V | 0.197 V | ss_hot, band 1 | 0.197 to 0.579 | met |
| pushing (stretch) | at most 40 MHz/V | 322 MHz/V | ff_cold | 0.9 to 322 | missed |
| phase_noise, model_agreement_low and _high | | | | | model not built |
| fsm_bench, fsm_reset, flow_routing, flow_setup, flow_hold | | | | | not built |

The project's own rows, from the design review, in the same run:

| row | limit | worst | where | status |
|---|---|---|---|---|
| dac_settling_up, dac_settling_down | at most 2% | 0.36% | ff_cold | met |
| detector_error | -15 to 15 mV | 4.5 mV | ff_cold | met |
| comparator_delay | at most 15.6 ns | 7.72 ns | ss_cold | met |
| winding_ratio_low | at least 0.9 | 0.656 | ss_hot | missed, listed |
| winding_ratio_high | at least 0.9 | 0.942 | ss_cold | met |
| winding_ratio_low_top, winding_ratio_high_top | at most 1.1 | 1.047 | ff_cold | met |
| low_band_mode | at most 45 deg | 17.9 deg | ss_hot | met |
| high_band_mode | at most 45 deg | 2.1 deg | ss_cold | met |

At capcode 8 and 0.9 V the function bench in the same run gives 4.102 GHz
in the low band and 4.837 GHz in the high band at tt, a ratio of 1.179
against sqrt((1+k)/(1-k)) = 1.187 for k = 0.17, so the high band runs in the
odd mode. The same bench prints the largest voltage between any two
terminals of the core's devices (drain and gate to ground included): 2.22 V
at tt and 2.70 V at ff_cold in the high band. That figure is printed only;
stress per terminal pair has not been judged yet.

## Run time

One whole-circuit run (400 ns, the calibration logic in d_cosim, 8 ps
maximum step) takes 173 CPU seconds, against the plan's budget of 2 CPU
minutes. That is the ngspice user time of the function deck at tt, band 1,
from the sign-off run above, run again alone. One search run of the edges
bench takes 8.0 CPU seconds (search_1 at tt, 5.0 GHz, from the same run, run
again alone). The searches of that run needed 3 to 5 such runs, so a search
takes 24 to 40 CPU seconds against a budget of 30 s. The `.ci/run` of the
final commit took about 26 minutes on 8 cores, of which the spec check took
1386 s.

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
(project row pushing_band_low).

## Use

```
make demo     # whole circuit at tt in both bands, with the calibration logic in d_cosim
make check    # what CI runs: netlists, logic model, pytest, then signoff run
make sim BENCH=coverage CORNER=ss_hot     # one bench at one corner while designing
make sim BENCH=edges CORNER=tt SIM_ARGS='--samples 0 --at fghz=4.0,5.0'
make layout   # the drawn cells, build/layout/CELL.gds and .mag
make crossings    # each block's shortest bench at the crossings of the ranges, outside CI
make layout-png   # doc/generated_core_layout.png from the drawn cells
```

`make demo` prints frequency (`f_ghz`), amplitude (`amp_v`), done time
(`done_ns`) and supply power (`power_mw`) for both bands at capcode 8. `make
check` is the project's test command, and `.ci/run` calls it after it installs
a Python environment with numpy and pytest.

Sign-off needs the `signoff` command, a tool of this project's environment
alongside xschem, ngspice 45 with XSPICE, Icarus Verilog 13, Magic and the
sky130A PDK under PDK_ROOT. Its last line is the verdict, and only `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list in signoff/pending, which CI prints, with its reason and best
figure.
