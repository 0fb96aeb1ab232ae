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
from 0.3 to 1.5 V. In the low band a pfet_01v8 link between the windings
damps the odd mode, which alone puts voltage across it.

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
| vtarget | in | amplitude reference at the replica, 1.42 V |
| clk | in | 32 MHz clock of the comparator and the calibration logic |
| above | out | 1 when the detected amplitude exceeds the target |
| outp, outn | out | buffer outputs into the divider |

The calibration logic (rtl/calibration_fsm.sv) has inputs clk, rst_n, en and
above, and outputs osc_on, tailcode[3:0], done and shortfall. It drives the
analog blocks through sky130_fd_sc_hd__buf_2.

The band and code pins are logic levels of vdd. A band high below vdd lets
the low-band link conduct at the crests in the high band, which shows up as
supply pushing of about 800 MHz/V when the pins are held while vdd moves.

## Use

```
make demo     # whole circuit at tt in both bands, with the calibration logic in d_cosim
make check    # what CI runs: netlists, logic model, pytest, then signoff run
make sim BENCH=coverage CORNER=ss_hot     # one bench at one corner while designing
make sim BENCH=edges CORNER=tt SIM_ARGS='--samples 0 --at fghz=4.0,5.0'
```

`make demo` prints frequency (`f_ghz`), amplitude (`amp_v`), done time
(`done_ns`) and supply power (`power_mw`) for both bands at capcode 8. `make
check` is the project's test command, and `.ci/run` calls it after it installs
a Python environment with numpy and pytest.

Sign-off needs the `signoff` command, a tool of this project's environment
alongside xschem, ngspice 45 with XSPICE, Icarus Verilog 13 and the sky130A
PDK under PDK_ROOT. Its last line is the verdict, and only `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list in signoff/pending, which CI prints, with its reason and best
figure.
