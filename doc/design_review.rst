Design review
=============

The plan was reviewed before design work by reviewers who were given only the
requirements and the plan. Each finding below was worked as a concrete case,
and the plan was fixed before the first cut. Later findings from this
project's own runs are added at the end of the table, with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The primary carries Gm1, the gates of Gm2, the detector and the
       buffer, the secondary only the drains of Gm2. With about 0.25 pF more
       per side on the primary, band 1 at capcode 0 offers three solutions,
       one near 4.2 GHz, and its start-up current rises 1.8 to 2.3 times.
     - serious
     - Balance load on the secondary: a held-off dummy of Gm1's drains, an
       inverted-channel dummy of the gates, and a cap_mim_m3_1 trim.
     - coverage bench prints ``ratio_*`` and ``phase_*_error_deg`` at
       capcode 0 and 15 in both bands, held by the project rows
       winding_ratio_* (0.9 to 1.1) and low_band_mode and high_band_mode
       (45 degrees); startup, coverage and mode_purity rows.
   * - R2
     - Follower detectors conduct only near the crest and read 70 to 110 mV
       per side low against a DC-biased replica, so vtarget = vbias + 0.32 V
       stops the search at 0.78 to 0.93 V differential.
     - serious
     - Replica at about five times the followers' current density, target
       0.62 V, vtarget taken from the detector bench at both temperature
       ends.
     - detector bench at every corner, held to +-15 mV per side by the
       project row detector_error; amplitude row with mismatch. The bench
       drives a pure sine, and the tank's common-mode ripple moved vtarget
       from the bench's 1.46 V to 1.42 V (doc/design_failures.rst).
   * - R3
     - A pair sized for gm/ID 12 at tt gives 9.2 at ss_hot, so a 1.8 mA base
       is 0.98 times critical at the low band's weakest point and band 0
       fails to start at ss_hot.
     - serious
     - Band-dependent base current (more on tail1 in the low band, where
       Gm1 alone drives the tank).
     - startup row at every corner in both bands; amplitude and function
       rows at ff_cold.
   * - R4
     - One gate line fed by 20 uA drives about 540 unit devices, about 25 ns
       of time constant, so the tail current is still 19% off when the
       comparator fires.
     - serious
     - iref is mirrored into a local 0.2 mA diode that drives the gate line.
     - dac_step bench prints the error 12 ns after steps 7 to 8 and 8 to
       4, held to 2% at every corner by the project rows dac_settling_up and
       dac_settling_down.
   * - R5
     - Kit inverters between the logic and the DAC would run the oscillator
       while en is low and search the inverted code.
     - minor
     - The logic drives the analog blocks through sky130_fd_sc_hd__buf_2.
     - function bench prints the tail code read after the buffers.
   * - R6
     - Driving only the primary pulls each mode about 1% from the ideal
       formula, most of the 1.5% agreement limit.
     - minor
     - The model solves the phase condition of the lossy coupled network.
     - model_agreement rows (model not built yet, listed in
       signoff/pending).
   * - R7
     - With silent devices and no mismatch the tank can stay at its
       symmetric point after osc_on rises.
     - minor
     - Every bench that starts the oscillator injects a kick of about 1 mV
       on the primary through 100 kOhm.
     - function_tt, which runs without mismatch.
   * - R8
     - The startup run length disagreed between plan and lock, and the
       edges search was not costed.
     - minor
     - The startup row reads the end of a 100 ns run; the edges search runs
       on the analog top with static codes.
     - CPU times recorded in the README.
   * - R9
     - At L = 2.5 nH the low band floor is 4.10 GHz, and above k = 0.2 a gap
       opens between the bands.
     - minor
     - C scales as 1/L, k stays within 0.12 to 0.19; the design uses 3.0 nH
       and k = 0.17.
     - coverage rows.
   * - C1
     - The coverage bench and the frequency search leave the detector and
       buffer off the primary. With 40 fF per side more in the finished
       circuit, the search reads 1.2% high and passes coverage_high_end at
       a corner where the whole circuit stops at 4.95 GHz.
     - serious
     - The coverage bench and the edges search simulate the whole analog
       top (detector, comparator, buffer and divider load on the primary),
       with the tail code and osc_on held by static sources.
     - coverage and edges benches.
   * - R10
     - Found in this project's coverage run at tt. With Gm2 off, band 0 at
       capcode 0 and 1.5 V started in the odd mode at 5.26 GHz. The winding
       resistance is fixed, so the odd mode's impedance at the primary is
       only about 1.3 times below the even mode's, not (1+k)/(1-k).
     - serious
     - A pfet_01v8 link between p1 and p2 and between n1 and n2, on in the
       low band only. The even mode puts almost no voltage across it.
     - coverage bench (``phase_low_error_deg``, ``low_band_top_ghz``) at
       every corner; mode_purity row.
   * - R11
     - Found in this project's runs. In the low band the secondary is
       passive, so its amplitude is loss-limited to about
       kQ/sqrt(1+(kQ)^2) of the primary's, 0.78 to 0.84 at tt, below the
       0.9 that R1's test asks for.
     - minor
     - None that keeps the range: a trim that lifts the ratio starts the odd
       mode at capcode 0, and a link strong enough for 0.9 costs the top of
       the high band. The ratio stays listed as unmet.
     - project row winding_ratio_low, listed in signoff/pending.

Review of the first whole circuit
---------------------------------

A second review read the first whole circuit and the waveforms of its
sign-off run. Its findings were mended on the schematic before the core was
drawn. The runs named below are ``signoff sim signoff/jewel_tank.toml BENCH
--corner CORNER`` on the schematic unless they say otherwise, and the rows
that hold each repair run in every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R12
     - The low-band link took its gate from the band pin and the secondary's
       dummies tied a terminal to ground, so after calibration the link's
       gate saw 2.26 V to its channel and the dummies 2.29 V at ff_cold,
       2.48 and 2.66 V during warm-up.
     - serious
     - Dummies take gate and source from tail1. The link gate is driven
       between vlo (0.3 vdd) and vdd by a driver whose rails are vlo and
       vhi (0.85 vdd), so no driver device sees the full supply against a
       node that rings above it, and a 200 fF MIM holds the gate line. The
       bank switches' gates sit at 0.92 vdd through a divider, because the
       on switch's channel dips about 0.1 V below ground when the tail
       steps.
     - project rows device_stress (mid code) and device_stress_top
       (capcode 0, 1.5 V) on the function bench, both bands, every corner:
       the largest |VGS|, |VGD| or |VDS| of each device of vco_core,
       cap_bank, varactor_pair, output_buffer and the detector's followers
       over the whole run, at most 1.98 V. Before the driver rails and the
       divider: 2.13 V (link driver) and 2.09 V (bank switch) at ff_cold
       (schematic runs). In the sign-off run of 2026-12-22 (extracted core)
       the worst is 1.968 V at ff_cold, the detector followers' drain to
       source at power-up, and the tank's own devices reach 1.86 V.
   * - R13
     - The link conducted at high-band crests, 322 MHz/V of pushing at
       ff_cold and 814 MHz/V at tt with the band pin 0.1 V below vdd.
     - serious
     - Confirmed first: the pushing bench at ff_cold with the link's gate
       held 1 V above vdd (a bench-only netlist edit) gave 22.6 MHz/V. The
       link is now two pfets in series on each side, so in the high band
       the midpoint charges to a crest less a threshold and holds the
       other device off, and its gate is driven to vdd whatever the band
       pin's level.
     - pushing (stretch) at every corner and the project row
       pushing_band_low (band pin 0.1 V below vdd, tt). In the sign-off run
       of 2026-12-22 (extracted core): 29.6 MHz/V at ff_cold and 18.5 MHz/V
       at tt with the band pin low. It read 342 MHz/V at ss_cold because the
       bench's second run started from the first run's device states. With
       a reset before each run the bench gives 16.4 MHz/V there (single
       runs of `signoff sim`, extracted core).
   * - R14
     - ff_cold, band 0, capcode 0, 1.5 V (4.82 GHz) calibrated to 0.831 V
       at code 0.
     - serious
     - The low band's extra leg runs only from capcode 4 up (c2 or c3), so
       the base follows the tank. Start-up of the base alone is shown at
       the weakest tank of each setting.
     - project rows function_top and function_top_window (band 0,
       capcode 0, 1.5 V, every corner; band 1 lies above 5.0 GHz there and
       is printed by device_stress_top) and startup_base_only (band 0,
       capcode 3, 0.3 V). Sign-off run of 2026-12-22 (extracted core):
       0.581 to 0.679 V at 4.33 to 4.72 GHz, and 0.249 V of start-up at
       ss_hot.
   * - R15
     - The detector regulated a single-ended crest that the common-mode
       ripple flattens, so at ss_hot, 4.0 GHz a trip 30 mV low picked code 0
       at 0.489 V.
     - serious
     - A clamp on each follower gate holds its trough one clamp drop under
       a line set one matching diode drop above vtarget, so the detector
       reads the peak-to-peak swing of each side, which the ripple does not
       change. On a sine with 60 mV of ripple at twice the carrier the trip
       moves by less than 6 mV of swing, against about 10% before.
     - trip bench (benches/trip.py) on the tank's own waveform, 30 fixed
       seeds, statistic 3 sigma, at 4.0 and 5.0 GHz, tt, ss_hot and ff_cold:
       project rows trip_floor (trip at least 0.5 V) and trip_top (trip
       times the code 0 to 1 step at most 0.8 V). At ss_hot and 4.0 GHz the
       trip was 0.543 V with 18.9 mV of sigma on the first detector (0.487 V
       at 3 sigma low) and is 0.602 V with 13.1 mV now.
   * - R16
     - The tail mirror's gate lines were unfiltered, 0.72 nA/sqrt(Hz) of
       tail noise at 1 MHz at ss_hot, about -98 dBc/Hz at 5.0 GHz through
       26 MHz/mA.
     - serious
     - The gate lines that carry no code steps are filtered and the
       remaining devices sized for flicker noise (tail_dac).
     - project row tail_noise (tail_noise bench, every corner, at most
       0.1 nA/sqrt(Hz)); the model bench prints
       ``current_sensitivity_mhz_per_ma`` at its 5.0 GHz point at every
       corner. Until the run-time changes the edges bench printed it too,
       from a code 8 and a code 9 run at its search point. Sign-off run of
       2026-12-22 (extracted core): 0.055 to 0.068 nA/sqrt(Hz) of tail
       noise, and -19 to -31 MHz per mA of supply current at 5.0 GHz (edges
       bench). The model bench combines the tail's noise
       with its own sensitivity at the calibrated point: its tail term is
       -128.9 to -140.9 dBc/Hz at 1 MHz in the sign-off run of commit
       ad2dd25.
   * - R17
     - The range spanned 3.918 (ff_cold) to 5.137 GHz (ss_hot), no room for
       the wiring of the drawn core.
     - serious
     - Moving capacitance from the fixed MIM into the bank (unit 3.5 um,
       fixed 10.0 um) gave 3.825 to 5.329 GHz on the schematic, but at
       ss_hot, capcode 15 and code 0 the oscillator no longer started
       (1.4e-7 V in band 0). The bank keeps its 3.2 um unit, and the fixed
       MIM is trimmed on the extracted core instead. The extraction lowered
       the top at ss_hot from 5.19 to 4.82 GHz (schematic cells and fixed
       MIM of 10.5 um against the drawn vco_core, cap_bank and
       varactor_pair), and a fixed MIM of 9.25 um brought it back. The
       schematic alone no longer keeps the 3% at each end, because the
       margin is held where the rows judge it.
     - coverage rows on the extracted core, sign-off run of 2026-12-22:
       3.879 GHz at ff_cold and 5.169 GHz at ss_hot, 3.0% and 3.4% beyond
       the ends, with 96.9 MHz of least overlap (ss_cold).

Sign-off run time and the next stage
------------------------------------

The third review reran the sign-off in a clean clone and read the plan for the
periphery, power-down and the quadrature divider. R18, R20 and R21 are
mended here. R19, R22 and R23 belong to the power-down mode and the divider,
which are not built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R18
     - ``.ci/run`` of the revision with the model and datasheet spent 178
       minutes in the spec check of jewel_tank and ended in SIGNOFF ERROR,
       because coverage reached 32 to 40 of its 64 points per corner within
       its 30-minute limit. Whole-circuit runs took 770 to 1,220 s with
       eight at once.
     - serious
     - Every row, corner, sample count and limit is kept, and the time comes
       out of the runs. All four drawn cells are simulated with their
       parallel fingers merged, the transient decks use KLU, a calibrated
       run enables at 4 ns and stops 50 ns (function) or 110 ns (edges)
       after done, the edges search aims from the tank capacitance of each
       run at a 4 ps step and no longer makes its code 9 run, coverage runs
       at a 4 ps step, a trip sample bisects from interpolated detector
       states in one run, and ``make check`` runs jewel_tank beside the
       drawn cells' configurations, which follow one another. Each change
       is listed with its figures in the table below.
     - the README's CPU table and run time, from a clean-clone ``.ci/run``;
       ``make cpu-table`` collects ``cpu_s`` of every deck
       (scripts/ngspice_cpu.sh), because ngspice's rusage reports elapsed
       time in this build.
   * - R20
     - Each bank bit's gate divider (about 59 kOhm) hung on its code pin,
       202.5 uA from the pins at capcode 15 at tt (two banks), which the
       power row did not see.
     - serious
     - cap_bank gains a vdd port, and each bit drives its divider through a
       kit buf_4 from vdd, whose 1.2 kOhm output drops about 30 mV at the
       divider's 25 uA. The pins see one buffer input each. Every source
       into the IP (supply, pins and iref from their own bench supply vpins,
       vbias, vtarget and vtune) now counts in ``power_mw``, and
       ``supply_power_mw`` gives vsupply alone.
     - power row at tt, band 1, capcode 15 (function bench, extracted core):
       12.34 mW from vsupply before, 12.74 mW from every source after
       (12.71 mW from vsupply, since the dividers now draw from it). The
       code pins carry pA. signoff/cap_bank.toml passes (DRC, LVS, startup
       0.183 V worst at ss_hot).
   * - R21
     - The per-run budgets added to about 340 CPU minutes with the next
       stage's rows.
     - serious
     - The periphery's configurations take function_tt in the high band
       (peak_detector, strongarm) and startup (output_buffer), as locked,
       and the divider's rows will run on a short bench. No new cell is
       drawn in this revision.
     - each deck prints ``cpu_s``; a whole-circuit run measured 112 to 172
       CPU s with seven or more other runs going (function bench, tt,
       ss_hot and ff_cold), against the 3-minute budget.

Each change that touches a bench was run at one corner before and after with
``signoff sim`` on the extracted core. Before is the revision with the model
and datasheet, after is this revision, and CPU is per run with four to ten
runs going.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench and condition
     - Before
     - After
     - Cause of the difference
   * - function, tt, band 1, capcode 8
     - 0.6327 V, 4.8729 GHz, code 2; 231 CPU s (400 ns)
     - 0.6323 V, 4.8717 GHz, code 2; 112 CPU s (284 ns)
     - merged vco_core fingers (one device a finger pair set, as the
       schematic draws it), buffered bank gates
   * - function, tt, band 1, capcode 15
     - 0.6549 V, 12.34 mW (vsupply)
     - 0.6571 V, 12.74 mW (every source)
     - the bank dividers' 0.4 mW now counted
   * - function, tt, band 1, capcode 0, 1.5 V
     - 0.7956 V, 5.430 GHz, stress 1.841 V
     - 0.7872 V, 5.428 GHz, stress 1.835 V
     - as above
   * - edges, tt, 5.0 GHz
     - 4 search runs, capcode 4 at 0.600 V, 5.018 GHz; 0.669 V, 82.4 dB,
       234.4 ns; 292 CPU s
     - 2 search runs, capcode 4 at 0.530 V, 4.994 GHz; 0.658 V, 82.0 dB,
       234.4 ns
     - the search point moved within its 0.4% tolerance, to a lower
       frequency where code 1 gives less swing
   * - edges, tt, 4.0 GHz
     - 7 search runs, capcode 9 at 0.675 V
     - 2 search runs, capcode 9 at 0.675 V; 0.629 V, 81.7 dB, 234.4 ns
     - same point
   * - edges, tt, 4.0 and 5.0 GHz, search at 4 ps against 3 ps
     - capcode 9 at 0.675 V, 0.629 V; capcode 4 at 0.530 V, 0.658 V
     - capcode 9 at 0.680 V, 0.630 V, 81.3 dB; capcode 4 at 0.537 V,
       0.659 V, 80.9 dB, without the code 9 run
     - the step reads the frequency about 0.05% lower, so the search
       settles at a slightly higher tuning voltage
   * - coverage, tt
     - 3.6802 to 5.3926 GHz, overlap 116.3 MHz, ratios 0.745 and 1.004;
       675 CPU s in one deck
     - 3.6805 to 5.3930 GHz, overlap 116.6 MHz, ratios 0.745 and 1.005
       (3 ps step)
     - merged fingers
   * - coverage, ss_hot, 3 ps against 4 ps step
     - 3.5396 to 5.1681 GHz, overlap 106.0 MHz, ratios 0.654 and 0.994;
       572 CPU s in four decks with eight runs going
     - 3.5386 to 5.1650 GHz, overlap 105.9 MHz, ratios 0.654 and 0.994;
       380 CPU s in four decks one after another, few runs going
     - the step's numerical frequency error, 0.03 to 0.06% lower
   * - startup, tail_dac configuration, tt
     - 0.4475 and 0.3726 V (Magic's netlist)
     - 0.4474 and 0.3726 V, 27 and 30 CPU s (merged)
     - none
   * - model, tt
     - 0.462% and 0.375%
     - 0.47% and 0.33%
     - buffered bank gates
   * - pushing, tt
     - 18.5 MHz/V
     - 18.2 MHz/V
     - the pin supply moves with vdd, as the bench supply did
   * - trip, tt seeds 1 to 5 at 4.0 and 5.0 GHz, ss_hot and ff_cold seeds
       1 to 3 at 4.0 GHz
     - 0.5976 to 0.6321 V, about 35 CPU s a sample
     - within 1.3 mV of before, trip_top within 1.7 mV (on the cells
       before the buffered banks); about 10 CPU s a sample
     - a KLU tank run at a 10 ps step with its windows at the same times
       after the kick, and one search run whose bisection starts from
       detector states interpolated between two settled references
   * - dac_step, detector, comparator, tail_noise
     - unchanged circuits and analyses
     - same figures
     - only the CPU line was added

Model and calibration logic
---------------------------

The model and the logic were checked against these cases. Figures are from
the sign-off run of commit ad2dd25 made by ``.ci/run`` on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Case
     - Fix or design
     - Test or run, figure
   * - R6. Driving only the primary pulls each mode about 1% from the
       ideal formula, most of the 1.5% agreement limit.
     - The model solves the phase condition of the lossy coupled windings
       with the Gm2 term, with C and loss per side from block runs at the
       same corner.
     - model_agreement_low and model_agreement_high (mid code against a
       transistor run in the same bench, every corner): at most 0.90%
       (ss_cold, low band) and 0.38% (tt, high band). The model reads high
       in the low band at every corner, because its block runs are driven
       with pure sines while the tank carries a common-mode ripple.
   * - R16. Tail and varactor-gate noise are converted into frequency noise,
       which .noise at the DC point does not see.
     - Leeson estimate plus two terms: tail noise from .noise of tail_dac
       times the sensitivity to tail current, and each varactor gate's
       noise times the tuning sensitivity, both sensitivities from
       transistor runs.
     - phase_noise and phase_noise_stretch: -109.2 dBc/Hz at ss_cold, the
       worst corner, -110.8 to -112.5 elsewhere. At ss_cold the varactor
       term is -111.1 dBc/Hz, because the 5.0 GHz point lies at a tuning
       slope of 426 MHz/V. The pairs' own flicker noise has no term in the
       estimate, as the datasheet says.
   * - The search must end at the least code that reaches the target, in
       every band and corner, with shortfall at code 15.
     - Successive approximation from code 8 with one confirming compare.
     - fsm_bench (verif/calibration_fsm_tb.sv in Icarus) on the model's
       eight tables (verif/amplitude_tables.txt, ``make amplitude-tables``)
       and 26 tables of its own (tests/cases/fsm/tables.txt): done within
       16 cycles, the least code, shortfall, a new enable after done, en
       dropped and reset asserted at each cycle of a search. 0 failures.
   * - Outputs unknown after reset.
     - Asynchronous reset of every register, the idle values written once.
     - fsm_reset (verif/calibration_fsm_reset_tb.sv): 0 unknown outputs.
   * - The logic must close timing at slow and fast corners with a 5%
       derate at 32 MHz.
     - Stock OpenROAD flow on sky130_fd_sc_hd (flow/, benches/flow.py).
     - flow_routing 0 violations, flow_setup 3.20 ns, flow_hold 0.095 ns.
   * - Planted faults.
     - tests/faults/fsm_no_confirm.patch (the confirming step left out)
       and tests/faults/secondary_bank_bits_reversed.patch (the
       secondary bank's code pins in reverse order at the top level).
     - Caught by fsm_bench (1504 failures) and by model_agreement_high
       (3.8 to 5.1% at the four corners).

Logic out of the tail DAC
-------------------------

The fourth review reran the shortened sign-off and read R24 against the plan.
R24 to R27 and R29 are mended here. R28 is mended as far as this revision
reaches: the hold counter sits where the power-down's wake-up count can reuse
it, and the wake-up itself stands in signoff/pending under power_down.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R24
     - The tail DAC held 17 kit logic gates (code gating, the base and
       extra-leg decode, and an RC-timed 0.5 us bypass hold), which no logic
       bench, reset test or flow saw, and whose hold time moved with a
       resistor and a capacitor over corners.
     - serious
     - The decode and the hold are in rtl/calibration_fsm.sv. tail_dac keeps
       its switches and one kit buffer a line, and was redrawn.
     - fsm_bench and fsm_reset 0, flow 0 violations, setup 3.28 ns, hold
       0.109 ns (``signoff sim`` fsm and flow). signoff/tail_dac.toml ends
       SIGNOFF PASS: DRC clean, LVS 118 devices and 19 ports matched,
       startup 0.201 V worst (ss_hot, band 1). dac_step and the figures in
       the table below.
   * - R25
     - A clock stopped inside the hold freezes the count with the bypass
       closed, so the base line runs unfiltered.
     - serious
     - The decode is combinational from registers. The datasheet and the
       README require clk to run while osc_on is high and for 16 cycles
       after en and after any band or capacitor code change.
     - the logic's testbench stops the clock for 2 us inside the hold, with
       and without a band change during the stop: the bypass stays closed,
       the lines hold, and the hold completes once the clock runs.
   * - R26
     - band, c2, c3 and rst_n's release entered the count asynchronously,
       so a change just before an edge could skip or cut the hold, and the
       flow did not time them.
     - serious
     - Two-flop synchronizers on band, c2 and c3, a third register that the
       lines and the change detection both read, a registered bypass that
       closes on the same edge as a base line moves, and a reset asserted
       asynchronously and released on the second edge. The first flops are
       false-pathed in flow/constraint.sdc. A band or code change leads en
       by three cycles.
     - the testbench sweeps band and c2 changes over ±1 ns about an edge in
       0.1 ns steps (every phase gives a full 16-cycle hold with the bypass
       closed no later than the base line moves) and checks every line on
       every edge. The reset test covers every new output with the pins
       steady, unknown until rst_n rises, or toggling: 0 unknown outputs.
   * - R27
     - The gain of R24 in CPU is smaller than the device count suggests,
       because every line still needs a kit driver.
     - minor
     - One kit buffer a line sized to its switch, no second driver stage:
       buf_4 for the base legs and the 64-unit legs, buf_2 for the 32-unit
       legs and the extra leg, buf_1 for the 8 and 16-unit legs and the two
       bypass gates. Each gate is at 90% of vdd within 1.97 ns of its line
       at ss_cold (extracted).
     - function run at tt, band 1, capcode 8, alone, in the table below:
       MOS devices 253 to 157 (tail_dac 152 to 86 with merged fingers),
       CPU 103.2 to 85.8 s.
   * - R28
     - A wake-up count among the registers that a low en clears never runs.
     - serious
     - The hold counter has its own registers, cleared only by the reset, so
       the power-down's wake-up count can use it.
     - none yet; the wake-up row driven by the logic in d_cosim belongs to
       the power-down mode, listed in signoff/pending.
   * - R29
     - Every bench without the logic lost the decode and the hold, and each
       would pick its own bypass state.
     - serious
     - benches/lib/dac_lines.spice decodes osc_on, the tail code, band, c2
       and c3 into the 13 lines with XSPICE gates, with the bypass closed
       while osc_on is low and until 500 ns after osc_on rises or a base
       line last changed. startup, coverage, the edges search, pushing,
       trip, model, dac_step and tail_noise use it.
     - tests/test_dac_lines.py runs the logic's testbench with its vector
       dump (27,758 vectors in 93 settings, all eight band and c2/c3
       combinations, osc_on off, in the hold and settled) and the include
       under ngspice for each setting: no vector differs.

The clean-clone ``.ci/run`` of commit 603d7a2 took 1735 s (28.9 minutes) with
11,979 ngspice CPU s, the demo's two runs included, against 1972 s and
13,942 CPU s for commit 21f9baa on a machine of the same kind, so R18's aim
of 30 minutes is met there. On the machine where the review measured 42
minutes for af6ca55, the same ratio would give about 37 minutes; that was not
run.

Each bench was run at one corner before (commit af6ca55, with the kit gates in
the DAC) and after (this revision) with ``signoff sim`` on the extracted core,
in one session. The function runs of the first row were rerun alone with the
tool's start-up file and ``rusage all``. The calibrated runs now stop 44.25 ns
later, because osc_on rises on the third clock edge after rst_n rises instead
of the first (R26), so the function run has 16% more time points. Other CPU
figures are with two to eight runs going and are indicative only.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench and condition
     - Before
     - After
     - Cause of the difference
   * - function, tt, band 1, capcode 8, alone
     - 0.6323 V, 4.8717 GHz, code 2, done 234.37 ns, 10.75 mW; 253 MOS
       devices, 35,784 time points, 119,064 iterations, 103.2 CPU s
       (284 ns)
     - 0.6332 V, 4.8716 GHz, code 2, done 234.38 ns, 10.74 mW; 157 MOS
       devices, 41,366 time points, 135,441 iterations, 85.8 CPU s
       (328.25 ns), a ratio of 0.83
     - tail_dac has 66 devices fewer (17 gates became 13 buffers) and the
       harness's five line buffers (30 devices) are gone; the run is
       44.25 ns longer
   * - function, tt, band 1, capcode 15 (power row)
     - 0.6571 V, code 5, 12.74 mW (sign-off run of 21f9baa)
     - 0.6041 V, code 4, 12.15 mW (sign-off run of 603d7a2)
     - the comparator now finds code 4 above the target, so the search
       stops one code lower; the amplitude stays inside the window, and
       which part of the DAC change moved code 4 across was not isolated
   * - dac_step, ss_hot
     - 0.333% and 0.685%, 1.290 and 3.602 mA per tail at codes 0 and 15
     - 0.170% and 0.712%, 1.290 and 3.601 mA
     - the code legs now switch through one buffer each
   * - edges, tt, 4.0 and 5.0 GHz
     - capcode 9 at 0.6804 V, 0.6299 V, 81.3 dB; capcode 4 at 0.5369 V,
       0.6591 V, 80.9 dB; done 234.38 ns
     - capcode 9 at 0.6795 V, 0.6299 V, 81.1 dB; capcode 4 at 0.5345 V,
       0.6601 V, 82.5 dB; done 234.38 ns
     - the search point moved within its tolerance
   * - coverage, tt
     - 3.6794 to 5.3891 GHz, overlap 116.3 MHz, ratios 0.745 and 1.005
     - 3.6796 to 5.3903 GHz, overlap 116.4 MHz, ratios 0.745 and 1.005
     - none beyond 0.03%
   * - coverage, ss_hot, low-band winding ratio (sign-off runs)
     - 0.654 (21f9baa)
     - 0.697 (603d7a2)
     - not isolated; the row stays out of reach either way
   * - startup, tt, band 0, band 1, band 0 capcode 3
     - 0.4076, 0.3627 and 0.3698 V
     - 0.4075, 0.3634 and 0.3700 V
     - none
   * - startup, tail_dac configuration, tt
     - 0.4489 and 0.3741 V
     - 0.4484 and 0.3746 V
     - none
   * - pushing, tt, and ff_cold in the sign-off runs
     - 17.8 MHz/V; 29.2 MHz/V at ff_cold (21f9baa)
     - 21.0 MHz/V; 33.6 MHz/V at ff_cold (603d7a2)
     - 0.6 MHz more change at 5.05 GHz over 0.2 V. The same runs on the
       schematics read 18.6 and 19.7 MHz/V, so about a third comes from the
       circuit and the rest from the redrawn layout; the cause was not
       isolated further. The stretch limit is 40 MHz/V.
   * - trip, tt, seeds 1 and 2 at 4.0 and 5.0 GHz
     - 0.6223 to 0.6244 V and 0.6174 to 0.6192 V
     - 0.6233 to 0.6244 V and 0.6186 to 0.6192 V
     - the DAC's mismatch draws fall on other devices
   * - model, tt
     - 0.471% and 0.334%, -112.09 dBc/Hz
     - 0.454% and 0.347%, -112.16 dBc/Hz
     - none
   * - tail_noise, tt
     - 0.0612 nA/sqrt(Hz)
     - 0.0613 nA/sqrt(Hz)
     - none

Crossing runs
-------------

Each block's shortest bench ran once at the crossings of the
specification's ranges, outside sign-off, with ``make crossings`` (``signoff
sim benches/crossings.toml BENCH --corner CORNER``, every cell as schematic).
The corners are slow and cold (ss, 1.62 V, -40 C, res and cap high), fast and
hot at low supply (ff, 1.62 V, 125 C, res and cap low), and passives against
transistors (ff with res and cap high, ss with res and cap low, both at
1.8 V and 27 C). No block stopped working or missed a row there, so no case
was added as a row. The pushing figures were made before the pushing bench
gained its reset between the two runs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (limit)
     - ss_cold
     - ff_hot_low
     - ff_passives_high
     - ss_passives_low
   * - startup.amp_v, band 0 / band 1 (at least 0.1 V)
     - 0.374 / 0.331
     - 0.462 / 0.381
     - 0.410 / 0.337
     - 0.491 / 0.430
   * - dac_step error 7 to 8 / 8 to 4 (at most 2%)
     - 0.09 / 0.17
     - 0.07 / 0.15
     - 0.50 / 0.41
     - 0.38 / 0.37
   * - detector.peak_error_mv (-15 to 15)
     - -2.5
     - 4.5
     - -4.5
     - 4.5
   * - comparator.delay_ps (at most 15600)
     - 7721
     - 395
     - 352
     - 585
   * - tail_noise.worst_na (at most 0.1)
     - 0.062
     - 0.059
     - 0.061
     - 0.062
   * - pushing.mhz_per_v (stretch, at most 40)
     - 14.7
     - 23.3
     - 15.9
     - 14.5
