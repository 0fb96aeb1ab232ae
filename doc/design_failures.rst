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

Link conducting at high-band crests
   The pushing bench read 322 MHz/V at ff_cold. A run with the link's gate
   held 1 V above vdd (a bench-only netlist edit) gave 22.6 MHz/V, which
   confirmed that the pfet link conducted when a crest lifted its source
   0.68 V above its gate at vdd. Fix: two pfets in series on each side, so
   the midpoint charges to a crest less a threshold and holds the other
   device off, with the gate driven to vdd by its own driver (21.4 MHz/V at
   ff_cold).

Link driver and bank switches above 1.98 V
   With the link gate driven rail to rail, the gate line rang 0.15 V above
   vdd when the tail current stepped at osc_on, and the driver saw 2.13 V
   at ff_cold. The bank switches, gates at the pin's vdd, saw 2.09 V
   because their channel dips about 0.1 V below ground at the same steps.
   Fix: the link driver runs between vlo (0.3 vdd) and vhi (0.85 vdd) with
   a 200 fF MIM on the gate line, and each switch gate sits at 0.92 vdd
   through a divider (1.83 V worst at ff_cold).

Wider bank stopped start-up at ss_hot
   Moving capacitance from the fixed MIM into the bank (unit 3.5 um, fixed
   10.0 um) gave 3.825 to 5.329 GHz over the corners, but at ss_hot,
   capcode 15, 0.3 V and code 0 the oscillator no longer started (1.4e-7 V
   in band 0, 7e-4 V in band 1 after 100 ns). A 32 um link cost band 0 as
   much again (0.076 V at unit 3.2). The bank keeps its 3.2 um unit and the
   link 24 um (0.167 and 0.157 V), and the fixed MIM is trimmed on the
   extracted core instead.

Pushing at ss_cold read from a corrupted second run
   The sign-off run of 2026-12-22 read 342 MHz/V at ss_cold, tail code 8,
   against 15 to 30 MHz/V at the other corners. The bench ran its second
   transient (supply 0.1 V high) straight after the first with only an
   alter between them. That run printed a correct initial solution, but
   ngspice started it from the first run's device states: the tank swung
   from 1.4 to 2.9 V in the first 0.2 ns and the varactor gates of the two
   windings were thrown to 0.37 and 2.05 V, against their 1.2 V bias. At
   ss_cold their bias resistors are slowest, so the gates were still 0.4 V
   off at 10 ns and the frequency was still drifting by 3 MHz/ns. The
   other netlists of tail_dac only happened to give a milder start. Fix: a
   reset before each of the two runs. The bench now reads 16.4 MHz/V at
   ss_cold and the same 29.6 and 18.5 MHz/V as before at ff_cold and tt
   (`signoff sim signoff/jewel_tank.toml pushing --corner CORNER`, extracted
   core). The coverage bench already resets between its runs. The trip
   bench bisects in one deck too, but its detector levels fall on one
   straight line against the scale from the first step to the last, so
   its runs show no carried state.

Winding ratio in the low band
   In the low band the secondary is passive and fed only through the
   coupling, so |V2/V1| is set by k and the winding Q, about
   kQ/sqrt(1+(kQ)^2), near 0.85 at Q = 10 and k = 0.17. No capacitive trim
   lifts it above 0.9 at capcode 15 without starting the odd mode at
   capcode 0. The link lifts it to 0.97 only at 20 ohm, which needs a pfet
   so wide that the high band loses its top. The link is sized at about
   75 ohm, and the low-band ratio stays below the plan's 0.9, as listed in
   signoff/pending. The winding's series resistance is fixed, so its Q falls
   to 8.9 at 4.0 GHz and the bound is about 0.83 there. Only an active drive
   of the secondary in the low band could reach 0.9.
   The series link of this revision leaves 0.70 at ss_hot on the extracted
   core.

   The third attempt was that active drive, as a netlist edit of the
   extracted core outside sign-off: the secondary's drain dummies (M3a and
   M3b) were rewired as an in-phase pair on tail1, gate n1 to drain p2 and
   gate p1 to drain n2. At ss_hot, band 0, tail code 8, the ratio rose
   from 0.81 and 0.82 to 0.96 (capcode 0) and from 0.69 and 0.72 to 0.97
   and 0.98 (capcode 15), at vtune 0.3 and 1.5 V. The pair's capacitance
   lowered the low band by 1.9% at capcode 0 and 3.7% at capcode 15, which
   takes more than the 97 MHz least overlap between the bands, and in the
   high band the same pair would drive the even mode against Gm2. The drive
   therefore needs its own tail, switched off in the high band, and a
   smaller fixed MIM on both windings to win back the range. That changes
   vco_core, tail_dac and both layouts, and it is not part of this
   revision. The row stays listed with these figures.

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

Crest flattened by the common-mode ripple
   The followers read a single-ended crest, which the tank's common-mode
   ripple at twice the carrier lowers by a factor that moves with band and
   code. On the tank's own waveform at ss_hot and 4.0 GHz the trip was
   0.543 V with 18.9 mV of sigma over 30 seeds, so 3 sigma low reached
   0.487 V (trip bench, run by hand on the first detector). Fix: a clamp on
   each follower gate holds the trough one clamp drop under a line set one
   matching diode drop above vtarget, so the crest is the trough plus the
   peak-to-peak swing, which the ripple does not change. The trip is now
   0.602 V with 13.1 mV of sigma there. Note that vtarget is now the trough
   reference at 0.75 V, so a higher vtarget gives a smaller swing.

Clamp line near the supply at ss_cold
   With nfet_01v8 clamps the clamp line came within about 0.2 V of vdd at
   ss_cold. Low-threshold clamps (nfet_01v8_lvt) leave 0.14 V, and the
   mirror that feeds the line still delivers 5.0 uA there against 5.2 to
   5.5 uA at the other corners. This is the detector's weakest point.

Trip bench slow on a sampled waveform
   Driving the detector from a PWL copy of the tank waveform took 2.3
   minutes a sample, because every point became a breakpoint. A fit of six
   harmonics gives the same trip (0.6034 V) in about 30 s, with a 10 ps step
   and a 20 ns tank run. The tank run starts with osc_on high at the
   operating point, because the filtered tail lines otherwise drift for more
   than 30 ns after start-up.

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

Tail noise through the gate lines
   The first cut gave 0.72 to 0.95 nA/sqrt(Hz) of tail current noise at
   1 MHz and code 0 (tail_noise bench, every corner). A filter on the
   shared leg gate line vgl met the noise but left every code step a kick of
   about 1.5% lasting microseconds. Fix: the pfet mirror's gate is filtered
   (100 kOhm and about 8 pF), the code legs stay on the fast vgl, and the
   base and low-band legs, which carry no code steps, moved to their own
   line vbase fed by a second local diode through 500 kOhm and about 15 pF.
   A transmission gate ties vbase to its diode for about 0.5 us after
   osc_on, band or capcode change, because those steps kicked the filtered
   line by 10 to 16%. Every unit is now 4/1 instead of 4/0.5, which quarters
   the legs' flicker noise (0.095 nA/sqrt(Hz) at ff_cold with the short
   units). The noise is 0.056 to 0.068 nA/sqrt(Hz) at every corner. At
   code 15 it is 0.36 to 0.42, because the code legs sit behind the mirror
   filter only, and no row judges it there.

Slow settling of the drawn tail DAC
   The long switch-gate wires of the drawn array delayed the bit-3 leg, 2.29%
   of error after a step at ss_cold. Stronger drivers (buf_4, and2_4) and the
   logic row next to the switches brought it to 0.30%.

Whole-circuit runs slowed by the drawn tail DAC
   Magic extracts every finger of the common-centroid array as a device, and
   a start-up run took 104 CPU seconds against 18 on the schematic. The
   whole-circuit rows use Magic's netlist with parallel fingers merged into
   multi-finger devices (scripts/merge_fingers.py), every parasitic
   capacitor kept.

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

Slow switch lines after the logic left the DAC
   With the 13 lines' gate trunks run to the far right edge of the drawn
   tail_dac, each gate line carried about 50 fF of wiring, and the lines
   driven by buf_1 reached 90% of vdd 2.0 to 2.4 ns after their input at
   ss_cold (extracted, tail held at 0.3 V). ``bypass_n``'s gate line also
   ran beside iref with 8.7 fF of coupling. Fix: each gate line has its own
   trunk just past its row, which brings it to 22 to 43 fF and every line to
   90% within 1.97 ns, the analog nets are placed first on the bus, and the
   two bypass buffers, which switch in opposite directions, are placed apart.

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
   pins are logic levels of vdd. At ff_cold it still read 322 MHz/V, since
   explained under Link conducting at high-band crests.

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

Reset and disable merged in one condition
   The reset and the en-low branches of the calibration logic loaded the same
   idle values, so they were merged into one ``if (!rst_n || !en)`` first.
   yosys's SystemVerilog reader refused it, because the condition no longer
   names a signal of the event list, and the reset would no longer have been
   a plain asynchronous reset. The idle values are now one constant of the
   register set, which the asynchronous reset and a low en both load. The
   stock flow's default reader refuses that constant, so the flow reads the
   logic through its slang front end.

Sign-off benches
----------------

Bench decode of the DAC lines as behavioural sources
   The first shared include for benches without the logic decoded the lines
   with B sources and exponential logic levels, and held the bypass with
   500 ns transmission lines. A 1.6 us run of the include alone at an 8 ps
   step took 41 s of analysis, 12.6 s of it without the transmission lines,
   where a 300 ns deck of one source takes 0.2 s. Fix: XSPICE digital gates
   between an adc_bridge and a dac_bridge, as the logic's own bridge drives
   the lines, 2.4 s for the 1.6 us run.

Bench hold that did not restart
   The XSPICE decode's first hold delayed osc_on, base2 and extra1 by 500 ns
   and compared each with its delayed copy. A transport delay copies every
   edge, so osc_on low for less than 500 ns, or two base changes within
   500 ns, opened the bypass early where the logic's counter restarts. Fix:
   a change detector on base2, extra1 and a low osc_on feeds a buffer whose
   inertial 500 ns fall drops a pending release at every new change.

Pushing read from a pin supply that stayed put
   Once the pins and iref took their own bench supply (vpins), the pushing
   bench read 2.2 MHz/V at tt against 18.5 before, because it stepped vsupply
   and vbench but not vpins, so the bank gates no longer moved with the
   supply. Fix: the bench steps vpins too (18.2 MHz/V at tt, ``signoff sim
   signoff/jewel_tank.toml pushing --corner tt``, extracted core).

CPU time read from ngspice's rusage
   ``rusage time`` printed 420 to 510 s for startup runs whose process took
   about 60 CPU s, with some 40 runs sharing the cores: in this build it
   reports elapsed time. Fix: every deck ends with scripts/ngspice_cpu.sh,
   which reads its own ngspice process's CPU time from /proc.

Mode purity on a 40 ns window
   The function bench's shorter window of 40 ns gives 25 MHz bins, too coarse
   to resolve the carrier from the other mode within the measurement's
   bands, and the measurement refused it. Fix: the function bench no longer
   prints purity; the edges bench reads it over its 100 ns window, as the
   mode_purity row asks.

winding_ratio_low's out_of_reach as sentences
   In both clean-clone runs of this revision the row ended in error ("there
   is no file ..."), because its out_of_reach entries described the three
   attempts in words where the tool wants the records' files. Fix: the
   records doc/records/winding_ratio_low_*.rst, which the row now names. The
   clean-clone run of commit 603d7a2 prints the row as unmet and out of
   reach.

Five configurations at once
   Starting all five sign-off configurations together put about 50 runs on
   the eight cores, and each run took more CPU (startup runs of the cells 60
   CPU s against about 45). Running the four cells in turn beside jewel_tank
   changed the whole ``.ci/run`` only from 1986 to 1972 s, because the machine
   is busy throughout either way.
