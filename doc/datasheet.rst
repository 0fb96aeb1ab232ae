jewel-tank datasheet
====================

jewel-tank is a dual-band transformer-coupled LC VCO for the frequency
synthesizer of a 2.4 GHz radio on SKY130. It covers 4.0 to 5.0 GHz without a
gap from -40 to 125 C and from 1.62 to 1.98 V, and a divide-by-2 outside the
IP gives quadrature over 2.0 to 2.5 GHz. A start-up calibration sets the tail
current to the least code that reaches the target amplitude.

Description
-----------

The resonator is a transformer of two equal centre-tapped windings (3 nH
each, coupling 0.17, Q of 10 at 4.5 GHz). Each winding carries a 4-bit
cap_mim_m3_1 bank with nfet_01v8 switches and a pair of nfet_01v8
inversion-mode varactors whose gates are AC-coupled to the winding. Each bank
bit drives its switch gate through a kit buffer from vdd and a divider to
0.92 vdd, so a code pin draws only the buffer's gate current. With equal
windings the two modes sit at f = 1/(2π·sqrt(LC(1±k))).

An always-on NMOS cross-coupled pair (Gm1) drives the primary. In the low band
the secondary is passive and the tank rings in its even mode, and a link of
two series pfet_01v8 devices on each side between the windings damps the odd
mode. In the high band a second pair (Gm2) senses the primary and drives the
secondary in antiphase, so the tank rings in its odd mode, and the link's
gate is held at vdd. No switch is in series with either coil.

A 4-bit binary tail DAC mirrors iref into two tails, tail1 for Gm1 and tail2
for Gm2 (on in the high band only), above a base current that starts the
oscillator at code 0 at every corner. A source-follower peak detector with a
matched replica, a StrongARM comparator and a SystemVerilog successive
approximation on the 32 MHz clock close the calibration loop. A CML buffer on
the primary drives the divider's input.

::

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

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vtune
     - in
     - varactor control, 0.3 to 1.5 V, frequency rises with vtune
   * - band
     - in
     - 0 selects the low band, 1 the high band
   * - c0 to c3
     - in
     - capacitor code of both windings, code 0 is the least capacitance
   * - base1, base2, extra1
     - in
     - base legs of tail1 and tail2 and the low band's extra leg, driven by
       the calibration logic
   * - code1_0 to code1_3, code2_0 to code2_3
     - in
     - code legs of tail1 and tail2, driven by the calibration logic
   * - bypass, bypass_n
     - in
     - base-line filter bypass, closed at 1 (bypass_n at 0), driven by the
       calibration logic
   * - iref
     - in
     - 20 uA reference current into the DAC
   * - vbias
     - in
     - 1.2 V reference for the varactor gates and detector followers
   * - vtarget
     - in
     - trough reference of the detector clamps, 0.75 V from a source of at
       most 200 Ohm, sinking 5.25 to 5.41 uA; a higher vtarget gives a smaller
       amplitude
   * - clk
     - in
     - 32 MHz clock of the comparator and the calibration logic
   * - above
     - out
     - 1 when the detected amplitude exceeds the target
   * - outp, outn
     - out
     - buffer outputs into the divider

The calibration logic (rtl/calibration_fsm.sv) has the following ports.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - 32 MHz clock
   * - rst_n
     - in
     - reset, active low, asserted asynchronously and released on the
       second rising clock edge after rst_n rises
   * - en
     - in
     - starts a calibration when asserted, idles the oscillator when low;
       it must come from the clk domain
   * - above
     - in
     - comparator decision
   * - band, c2, c3
     - in
     - band pin and capacitor code bits 2 and 3, asynchronous, each through
       a two-flop synchronizer
   * - osc_on
     - out
     - oscillator enable
   * - tailcode[3:0]
     - out
     - tail current code under trial or found
   * - done
     - out
     - asserted when the search has ended, held until en falls
   * - shortfall
     - out
     - asserted with done when code 15 does not reach the target
   * - base1, base2
     - out
     - base leg of tail1 (with osc_on) and of tail2 (with osc_on in the
       high band)
   * - extra1
     - out
     - the low band's extra leg on tail1, with osc_on from capcode 4 up
   * - code1[3:0], code2[3:0]
     - out
     - code legs of tail1, and of tail2 in the high band
   * - bypass, bypass_n
     - out
     - base-line filter bypass, closed while osc_on is low and for 16 clock
       cycles after osc_on rises or base2 or extra1 changes

Each of the 13 DAC lines drives one kit buffer inside tail_dac, sized to the
switch it turns on. The decode is combinational from registers, and only the
bypass hold counts.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply
     - 1.62 to 1.98 V
   * - junction temperature
     - -40 to 125 C
   * - vtune
     - 0.3 to 1.5 V
   * - band, capacitor code and logic levels
     - vdd and vss
   * - clock
     - 32 MHz, running while osc_on is high and for 16 cycles after en
       rises and after any band or capacitor code change
   * - band or capacitor code change
     - at least three clock cycles before en rises
   * - load
     - the divider's input stage, as in benches/lib/divider_load.spice

Every device of the tank stays within 1.98 V across gate and source, gate and
drain, and drain and source at every corner, including warm-up at code 8.

The power figure counts every source into the IP: the supply, the band and
code pins and iref (from the bench's own pin supply), vbias, vtarget and
vtune. The bench's clock buffer and the divider's input stage are not
counted.

Calibration sequence
--------------------

While en is low the oscillator is off and tailcode is 0. On the first clock
edge after en rises the logic sets osc_on and tail code 8, and after two more
cycles of start-up it searches. Each trial sets a code on a rising edge, the
comparator fires on the falling edge, and the logic reads the decision on the
next rising edge. A bit under trial is cleared when the amplitude is above the
target. After four trials one confirming compare moves the code up by one
unless the amplitude is already above the target, so the search ends at the
least code that reaches it. done rises on the eighth rising clock edge after
en, 234 ns after en in the sign-off runs. If
code 15 still falls short, the code stays at 15 and shortfall is asserted with
done. A new calibration needs en to fall and rise again, for example after a
change of band or capacitor code.

The same logic switches the tail DAC's legs. The code legs follow tailcode
while osc_on is high, on tail2 in the high band only, the base legs follow
osc_on and the band, and the low band's extra leg runs from capcode 4 up. The
base legs' gate line is filtered (500 kOhm into about 15 pF), so a bypass ties
it to its diode while osc_on is low and for 16 clock cycles (500 ns) after
osc_on rises or a base leg changes. The hold is a count of clk, so clk must run
while osc_on is high and for 16 cycles after en rises and after any band or
capacitor code change. A clock stopped inside the hold leaves the bypass
closed, and the base line then carries its diode's noise unfiltered. band, c2
and c3 reach the lines two to three edges after they change, so a band or code
change must lead en by three cycles. After rst_n rises the logic leaves its
reset on the second rising edge, and osc_on can rise on the third. In the
sign-off runs rst_n rises at 0.3 ns, the first clock edge comes at 1 ns and en
rises at 48.25 ns, half a cycle before the third edge.

The target is set by vtarget. The detector clamps the trough of each
AC-coupled follower gate, so it reads the peak-to-peak swing of each side,
which the tank's common-mode ripple does not move.

vtarget is not a high-impedance input: it sinks the current of the clamp
line, 5.25 uA at ss_cold and ff_cold, 5.34 uA at tt and 5.41 uA at ss_hot, and
the same within 0.02 uA while the oscillator is off. A source resistance
raises vtarget by that current times the resistance, and so lowers the
calibrated amplitude. The sign-off benches drive vtarget through 200 Ohm, so
the specified figures hold for a source of at most 200 Ohm, which moves
vtarget by at most 1.1 mV. The currents come
from the function bench at band 1, capcode 8 and vtune 0.9 V at commit
fee5eb3, without mismatch (drawn cells extracted, the detector from its
schematic), rerun by hand outside the sign-off with the current into the
vtarget source averaged over the last 40 ns, and over 20 to 48 ns before en
rises.

Above 5.0 GHz the amplitude is not specified and can exceed 0.8 V, because
the base current alone sets it there. At ff_cold, band 1, capcode 0, a
calibration at 0.9 V ends at code 0 with 0.862 V at 5.672 GHz, and moving vtune
to 1.5 V after done gives 0.866 V at 5.690 GHz with the largest device
stress at 1.968 V. These figures come from the function bench on the extracted
core at commit d4d4260, the second run rerun by hand with vtune stepped from
0.9 to 1.5 V between 300 and 310 ns and read over 410 to 450 ns, outside the
sign-off.

Performance
-----------

The table holds every row of the sign-off configuration (signoff/jewel_tank.toml
with its locked limits) as judged in the sign-off run of commit 603d7a2,
made by ``.ci/run`` on 2026-12-23. The
source column says where each figure comes from. The four drawn cells
(vco_core, cap_bank, varactor_pair and tail_dac) are simulated as extracted
from their layouts, and the detector, comparator, output buffer and the kit's
buffers as schematics. Corners are tt (1.8 V, 27 C), ss_cold and ss_hot
(1.62 V, -40 and 125 C, resistors and capacitors high) and ff_cold (1.98 V,
-40 C, resistors and capacitors low). Stretch rows are printed and gate
nothing.

.. include:: generated_results.rst

winding_ratio_low is the one row that is missed, 0.697 at ss_hot in that
run. In the low band the secondary is passive, so its amplitude is
loss-limited below the primary's. It is a row of the project's own design
review, not of the specification, and it is out of reach for this
architecture: the three attempts to meet it are recorded in doc/records, and
the row names them, so the sign-off prints it as unmet and out of reach.

Phase noise is a Leeson estimate of the model. ngspice has no periodic noise
analysis, so the noise factor comes from .noise of the core at its DC
operating point. Two conversion terms are added: the tail current noise from
.noise of tail_dac times the frequency's sensitivity to tail current, and the
noise of each varactor gate from .noise times the tuning sensitivity, both
sensitivities from transistor runs in the same bench. Flicker noise enters
through these two terms, whose .noise spectra hold it. The pairs' own flicker
noise is not counted. .noise at the DC point sees it only as low-frequency
noise of the core, and the estimate has no term that converts it into phase
noise, so the estimate may read optimistic, most of all close to the carrier.

Curves
------

The plots are made by ``make datasheet`` from its own runs of ``signoff sim``
(coverage at tt, ss_hot and ff_cold, function at tt in band 0 and the model
at tt) on the extracted core, with the circuits and benches of commit
d4d4260, which are those of the sign-off run in the table. The
amplitude and phase-noise plots come from the model.

.. figure:: generated_frequency_code.png

   Frequency against capacitor code in both bands at vtune 0.3 and 1.5 V
   (coverage bench, extracted core).

.. figure:: generated_amplitude_code.png

   Peak differential amplitude against tail code (model, tt). The model is
   current-limited only, so the top codes overstate the swing.

.. figure:: generated_calibration.png

   Calibration from power-up at tt, band 0, capcode 8, vtune 0.9 V (function
   bench, extracted core, logic in d_cosim).

.. figure:: generated_spectrum.png

   Spectrum of the last 100 ns after that calibration.

.. figure:: generated_phase_noise.png

   Phase noise against offset from 5.0 GHz at tt (model, Leeson estimate).

Layout
------

The core is drawn in Magic from one Tcl script a cell (layout/), with the
kit's device generators. Each pair is interdigitated with dummy fingers, the
two pairs mirror each other across the core's axis, the banks and varactors
are mirrored p to n, and the tail DAC is a common-centroid array of one unit
device in a ring of dummies. The transformer is not drawn. It stays a SPICE
model outside the core, and the windings land on the core's top-metal ports.

.. figure:: generated_core_layout.png

   The drawn cells from left to right: vco_core, cap_bank, varactor_pair and
   tail_dac (``make layout-png``).

Each cell has its own sign-off configuration (signoff/CELL.toml): zero DRC
errors, an LVS match, and the startup row on the extracted cell with the
rest of the circuit as schematic.

Model
-----

jewel_tank/model.py computes the frequency against band, capacitor code and
tuning voltage by solving the phase condition of the lossy coupled windings,
with the Gm2 term in the high band. The capacitance and loss per side come
from block runs at the same corner: cap_bank at each code, varactor_pair over
0.3 to 1.5 V, and the core in each band. The amplitude against tail current
is the current-limited swing (4/π)·I·Rp with the DAC currents of a tail_dac
run, and the search follows the calibration logic step by step. The bench
benches/model.py makes these runs and a transistor run at mid code (capcode
8, vtune 0.9 V) in each band, and prints the model's error against it.
