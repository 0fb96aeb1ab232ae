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
