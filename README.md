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
