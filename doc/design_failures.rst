Design failures
===============

Each failure met while designing jewel-tank, with its cause and the fix.
Figures come from schematic runs at the corner named.

Resonator and core
------------------

Tank far above the band
   The first tank oscillated at 7.0 GHz at mid code (tt). The devices,
   banks and varactors add only about 0.4 pF per side against the 0.68 to
   1.03 pF that 3 nH needs. A fixed differential cap_mim_m3_1 of about
   225 fF in each bank brought mid code to 4.2 and 4.8 GHz.

Odd mode at the top of the low band
   With Gm2 off, band 0 at capcode 0 and 1.5 V started in the odd mode at
   5.26 GHz (coverage, tt). The winding resistance is fixed, so the winding
   Q rises with frequency and the odd mode's impedance at the primary is
   about 1.3 times below the even mode's instead of the 1.41 that
   (1+k)/(1-k) promises, which leaves the even mode too little advantage.
   A low-band trim of 30 fF on the secondary made it worse (the odd mode
   started at capcode 0 with it). Fix: a pfet_01v8 link between p1 and p2
   and between n1 and n2, on in the low band only. The even mode puts almost
   no voltage across it, so it damps the odd mode alone (odd-mode impedance
   at the primary from 487 to below 200 ohm in a passive run).

Winding ratio in the low band
   In the low band the secondary is passive and fed only through the
   coupling, so |V2/V1| is set by k and the winding Q, about
   kQ/sqrt(1+(kQ)^2), near 0.85 at Q = 10 and k = 0.17. No capacitive trim
   lifts it above 0.9 at capcode 15 without starting the odd mode at
   capcode 0. The link lifts it to 0.97 only at 20 ohm, which needs a pfet
   so wide that the high band loses its top. The link is sized at about
   75 ohm, and the low-band ratio stays below the plan's 0.9, as listed in
   signoff/pending.

Base current too high for the tank
   With 1.8 mA per tail the oscillator at code 0 already gave 1.02 V at the
   top of the high band and 0.88 V at the top of the low band (function,
   tt), so the search could not reach the target. Fix: base 1.32 mA per
   tail with 0.6 mA more on tail1 in the low band, LSB 0.16 mA. Start-up at
   ss_hot still gives 0.25 V (band 0) and 0.20 V (band 1) after 100 ns in
   the sign-off run.

Frequency read low at a coarse time step
   The same run gave 4.831, 4.826, 4.809 and 4.780 GHz at maximum steps of
   1, 4, 8 and 12 ps. Benches that judge frequency use a 3 ps step.

Detection and calibration
-------------------------

Calibrated amplitude 20% high
   With vtarget at the detector bench's 1.46 V the search stopped at 0.71
   to 0.77 V (function, tt). The detector bench drives a pure sine, but the
   NMOS-only tank carries a common-mode ripple at twice the carrier (0.2 V
   peak to peak at tt), which flattens each single-ended crest to about
   0.79 of half the differential amplitude. Fix: vtarget 1.42 V.

Comparator dead at ss_cold
   With a 0.5 to 1 um pfet input pair the threshold is about 1 V, and the
   comparator never decided at 0.8 V common mode and 1.62 V. A 0.15 um
   input pair decides up to about 0.85 V common mode at ss_cold.

Numerical comparator offset
   At the default reltol of 1e-3 the comparator showed 1 to 2 mV of offset
   that followed its last decision. Its benches use reltol = 1e-4.

Detector bench stopped on a clock edge
   The detector bench ended with "timestep too small" at a clock edge when
   its step was 10 ps. 1 pF of decoupling on the bench's vbias and vtarget
   sources and a 20 ps step fixed it.

Detector bleed current spread
   A single quarter-width bleed device ran 3.6 to 4.4 uA over corners and
   gave 6.8 mV of det - rep sigma. Three unit devices in series give
   5.8 uA and 3.6 mV.

Replica density
   At five times the followers' density the replica over-corrects the
   crest droop, about 8 mV of error from -40 to 125 C, against about 3 mV
   at 3.4 times.

Small detector coupling capacitor
   With 27 to 75 fF the follower gate lost 10 to 20% of the swing and the
   error followed the MIM corner. 133 fF keeps 0.9 of the swing, and the
   tank still sees about 9 fF.

Tail DAC
--------

Tail currents low at ss_cold
   At 1.62 V and -40 C the pfet diode of the 1:10 mirror needs 1.2 V,
   which leaves the feed device 0.41 V of drain against 0.8 V on the
   reference diode. The tails come out 8 to 9% low. The calibration takes
   up the difference, and start-up is set at ss_hot, where they are 2 to 4%
   low. Not fixed.

Model check on narrow pfet fingers
   pfet_01v8 fingers of 1.65 and 2 um at L = 2 um stopped BSIM4 with a
   negative vsat. The mirror uses 5 um fingers at L = 1 um.

Unequal current from one-finger and many-finger units
   At the same bias an nf = 1 unit of 4/0.5 carries about 14% less current
   than the same width in 4 um fingers with nf of 2 or more. The reference
   and feed devices are both nf = 1, and the local diode and every leg are
   multi-finger, so each mirror compares like with like. The layout must
   keep the two groups apart in the same way.

Leg switches too weak
   Switches of 2 um per 3 units dropped 78 mV at ss_cold with a 0.6 V
   tail; they are now 1 um per unit.

Calibration logic and measurements
----------------------------------

Clock counted twice
   With in_low below in_high the adc_bridge reads unknown in between, and
   the logic takes both 0 to x and x to 1 as rising edges, so done came at
   187 ns instead of 249 ns. One threshold at vdd/2 fixed it.

Compare operators in ngspice control blocks
   A ``>`` in a ``let`` of a control block is read as an output redirect,
   and ``{vdd/2}`` is not defined there, so a measure failed. The decks use
   ``gt`` and ``lt`` and literal thresholds, and check that each measure was
   found.

Reset never asserted in a logic testbench
   With rst_n given 0 in its declaration there is no falling edge, so the
   asynchronous reset never ran and the outputs stayed unknown. A reset test
   must drive rst_n from x or 1 down to 0.

Ambiguous wrdata columns
   Four columns fit both two time and value pairs and three vectors on one
   time column. read_wrdata takes an explicit single_scale flag.

Antiphase read as in phase
   The first winding-phase measurement averaged the lag of each crossing,
   and antiphase lags fall either side of half a period, so it read near
   0 degrees. A circular mean fixed it, and a test with an antiphase pair
   holds it.

Purity bands not resolved at 3.8 GHz
   Looking for the other mode on both sides of the carrier put the lower
   band over the carrier's lobe at capcode 15. The other mode is now looked
   for above the carrier in the low band and below it in the high band.

Undefined pi under the sign-off tool
   The tool runs ngspice in its hsa compatibility mode, where pi is not
   defined in a parameter expression. The transformer writes the number.

High-band winding ratio low at ss_cold
   With a 6 x 6 um trim on the secondary the high band gave |V2/V1| of 0.82
   at ss_cold (coverage), because the real detector loads the primary by
   only about 9 fF per side against the 40 fF first assumed. A 4.5 x 4.5 um
   trim gave 0.94.

Pushing read with held pins
   With the band and code pins held at the corner's vdd while the supply
   moved, the pushing bench read 814 MHz/V at tt. A band high 0.1 V below
   vdd lets the low-band link conduct at the crests. The bench now moves
   the logic pins with the supply (12 MHz/V at tt), and the README says the
   pins are logic levels of vdd. At ff_cold it still reads 322 MHz/V, not
   understood yet.

Edges search failed in d_cosim
   The search bench wrote its whole-circuit deck with the project's includes
   left as they were, so $ROOT in the logic model's path was never filled
   and d_cosim found no model (every edges run in the first sign-off run).
   The bench now reads the includes in and fills $ROOT, as the sign-off
   tool does for plain decks.

Pushing bench lost its supply value
   The pushing bench first failed with "no assignment found". The save list
   left out v(vdd), and a vector made in the operating-point plot is gone
   once the first transient makes a new plot. The bench saves v(vdd) and
   keeps the second supply value in a control variable.

Edges bench past its time limit
   Under a loaded machine the first edges runs (up to eight search runs and
   a 400 ns whole-circuit run) passed the bench's 10-minute limit. The
   search now stops as soon as a trial is within 0.4% of the target, and
   the bench is allowed 30 minutes.
