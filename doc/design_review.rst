===========================
Boxtick design review table
===========================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was drawn. Each finding below names a concrete failing case,
its severity, the fix taken into the architecture and the test or run that covers it. The status column
says what stands in the project now, and a check that is not built yet is listed in the project's
pending list. Figures of the sign-off run are those of the datasheet's performance tables (Boxtick
fractional-N bang-bang PLL, SKY130 datasheet, section 5), and every other figure names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 16 12

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - Line selects loaded on the delayed feedback edge are stale at 815 MHz and above, and a select that
       moves a tap the edge has not reached yet re-clocks the detector.
     - breaks lock, phase, spur
     - The mmd makes an ld strobe 4 DCO periods after div. The modulator runs one cycle ahead on clk_ld,
       the mmd latches its modulus at div, and the selects load at ld.
     - divider.mod_cycle, loop.phase_ps
     - Built. divider.mod_cycle is 1 at tt, ss and ff (CI run at 94b7843). loop.phase_ps is 5.53 ps at tt on the lean logic (loop bench, build/sim/s7-int-loop-tt) and 5.61 ps at ff (loop bench with KLU, on the logic before the lean filter, design note "loop: run time of the two-run bench").
   * - F2
     - The Johnson phase sampled at 50 MHz loses whole wraps for N of 16 and above, so the monitor alarms
       in lock and band search runs to band 0.
     - breaks monitor and start-up
     - Gray wrap counter on ph[7], synchronised into clk_ref and merged with the sampled phase.
     - logic bench at N = 12, 16.3 and 18
     - Built (rtl/wrap_counter.sv). The logic bench's monitor read within 2 counts of 1,024 x N_total at N = 12, 16.3 and 18.
   * - F3
     - A binary-search FLL needs 256-cycle counts at the end, so cold start takes 33 to 38 us.
     - breaks cold start
     - Measure-and-correct FLL with counts of 64, 64 and 256 cycles, exit within about 1,000 ppm.
     - model.lock_us with the DAC gain 20 % off
     - Built (rtl/fll.sv). The first correction comes from the two gain counts, then counts of 64 and 128 cycles. Each correction's product is summed one base-4 digit a cycle, so the FLL takes 546 cycles (10.92 us) against 10.4 us budgeted, and ACQ begins near 17.25 us after reset (listed as logic_band_budget). Without the DCO noise, on the fits of the CI run at 94b7843 and the FLL of 507 cycles, channels away from an integer or a simple fraction lock within 21.73 us at every corner, while near-integer channels from reset trims take up to 49.25 us or never lock (S4, doc/runs/model_cold_start.txt). model.lock_us stays void while the model slips cycles on the fitted DCO noise.
   * - F4
     - A 10-bit fine DAC cannot give both a small step and a 7 % range.
     - breaks bandwidth or overlap
     - 15-bit fine word whose 5 LSBs a first-order modulator dithers into the 10-bit DAC.
     - dco.overlap_pct, model.bw_mhz
     - Built (rtl/fine_dither.sv). The fine step is 84.9 to 211.4 ppm a code at the three corners and the least overlap 71.6 % (dco bench, CI run at 94b7843). model.bw_mhz stays void while the model slips cycles on the fitted DCO noise.
   * - F5
     - With a fixed proportional step the detector gain moves with channel and corner, so bandwidth and
       peaking leave their limits.
     - breaks bandwidth, peaking
     - K_P regulated every 1,024 cycles to hold a 13 % sign-change rate, K_I = K_P/128.
     - model.bw_mhz and model.peaking_db
     - Replaced (S1, P1). K_P starts from the FLL's measured gain and beta_P, 50 ppm at reset from the model on development fits, and is regulated in TRACK on the decisions' correlation with the regulator's own probe (R24, Q1).
   * - F6
     - A gear shift on a sign-change count leaves the integral far off, so TRACK cannot hold phase.
     - breaks cold start, lock phase
     - Stepped shift 16x, 4x, 1x on a settled integral mean, loading the integral with that mean.
     - loop.phase_ps, loop.pulse_min_pct, model.lock_us
     - Built (rtl/loop_filter.sv), without the time limit of the first cut. The behavioural loop reached TRACK by cycle 329 at each measured gain. On the lean filter the settling run at tt ended in TRACK at 5.53 ps and the transistor run's pulse_min_pct read 46.48 % (loop bench, build/sim/s7-int-loop-tt). pulse_min_pct read 47.20 % at ff in the run of F1 at ff.
   * - F7
     - A lock test on runs of 16 equal decisions never passes with a wandering DCO.
     - lock never rises
     - Lock on TRACK time, early density and the monitor. Loss of lock on a run of 1,024.
     - logic bench, model run lengths
     - Built (rtl/lock_detector.sv). 10^6 decisions drawn from the loop's own runs raised no loss of lock, and a run of 1,024 equal decisions drops lock in the unit test.
   * - F8
     - A 5-bit bank cannot span the process spread, and the dividers must count up to 2 GHz.
     - breaks range, overlap, divider
     - 6-bit bank, fine range of 10 % or more, dividers sized for 2.1 GHz.
     - dco rows at every corner, divider.miscounts
     - In the CI run at 94b7843 the dco rows are met at tt, ss and ff and divider.miscounts is 0 at each. The fastest DCO code is 1600.6 MHz at ff.
   * - F9
     - With plain sign-LMS the trim term alone fills the residual bound.
     - breaks residual bound
     - Sign-LMS that accumulates and steps past a threshold, tap differences of 1.5 ps or less.
     - dline.residual_ratio, dline.residual_ps
     - Built (rtl/sign_lms.sv), with one correlation register a line. residual_ratio is 0.626 at tt, 0.546 at ss and 1.026 at ff (dline bench, build/sim/s7-dline-tt, s7-dline-ss-mm and s7-dline-ff), and ff is listed as residual_bound. The residual with mismatch at ss meets its row (1.71 to 2.63 ps over 10 samples, CI run at 94b7843).
   * - F10
     - A 4 us transistor loop takes 15 to 72 minutes a corner.
     - misses the CI time
     - 100 reference cycles from a preset 40 ps off lock, two-run form past 30 minutes.
     - loop bench run time in the CI time record
     - Built as the specification's two-run form (benches/loop.py), with KLU on the aim, settling, phase and transistor decks and a phase run of 62 ns. The loop bench took 34.2 minutes at tt (about 53 CPU-minutes) and 32.6 minutes at ff (about 54), against 37 core-minutes budgeted a corner (design note "loop: run time of the two-run bench"), and 28.8 minutes at tt on the lean logic (build/sim/s7-int-loop-tt). In the CI run at 9107f2e it took 21.7 to 26.6 core-minutes a corner (doc/runs/ci_time.txt), within its 37.
   * - F11
     - The LMS paired a decision with codes already reloaded for the next edge.
     - calibration drifts
     - Decision capture, selects and LMS all on clk_ld.
     - logic bench, LMS sign test
     - Built. Decision, selects and LMS all run on clk_ld. The logic bench's LMS case converges with no step of the wrong sign (trim_f 144 to 153 against a rest point of 154, trim_r 144 to 139 against 138).
   * - F12
     - A stopped reference freezes every clk_ref block, so lock stays high.
     - fault not flagged
     - Watchdog on clk_pre forces lock low and lol high.
     - logic bench, reference stops and returns
     - Built (rtl/ref_watchdog.sv). In the logic bench lock falls and lol rises 1.28 us after the reference stops, and the sequencer relocks when it returns.

2. Cases from the second reading
================================

A second reading of the plan and the specification raised five further cases. None was simulated when
it was raised. The table gives the project's answer to each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - case
     - rule taken
     - status
   * - S1
     - On a general fractional channel the residue after rounding to T_v/128 adds sign changes of its own,
       so holding 13 % drives the bandwidth towards 0.1 MHz while an integer channel still passes.
     - Bandwidth and peaking are measured on the worst fractional channel as well as an integer one.
       Regulation on a quantity that white residue does not move (the ratio of arcsine-corrected decision
       correlations at two non-zero lags) is the candidate fix.
     - The sign-change regulation is removed. K_P starts from the FLL's gain (P1) and is regulated in TRACK on the probe's correlation (R24, Q1). The lag-2/lag-1 regulation is modelled but not adopted. The case stays open, because the model's runs slip on the fitted DCO noise and at the DCO's noise aim the channels' bandwidths spread (R24).
   * - S2
     - After lock at -40 C and heating to 125 C the fine range cannot follow the drift, because a band step
       can leave only 1.75 % of range on one side.
     - The fine range, or a slow glitch-free coarse control, must cover a band step plus full supply and
       temperature drift at fixed process, measured with the band held.
     - Not built yet. The least fine range is 9.2 % at ss (dco bench, CI run at 94b7843) and 6.94 % at ss with low passives (crossing run). No drift figure with the band held exists, and the row is listed (Q4).
   * - S3
     - The wrap count and the Johnson phase are sampled incoherently, giving errors of 16 counts.
     - A second copy of the wrap count, updated half a prescaler cycle later, is selected by the sampled
       phase.
     - Built (rtl/wrap_counter.sv). With the wrap clock 1 ns late the unit test reads no bad step, where a single copy reads 544 to 2,250. The logic bench's monitor cases now delay the wrap clock 7 DCO periods behind the sampled phase: no flag in 96 locked windows at N = 12, 16.3 and 18, where a copy of the RTL without the late count flagged every window at 16.3 (design note "logic monitor: the testbench never met the S3 hazard"). The real skew waits for the routed logic.
   * - S4
     - With trims at mid-range the line error is a sawtooth that the acquisition gear follows, so the settle
       test never passes and the LMS, which ran in TRACK only, never removes it.
     - Each gear has a time limit and shifts with the integral's mean over that time, and the LMS runs in
       ACQ too.
     - The LMS runs whenever the loop runs. In the model with reset trims a near-integer channel locks, and each later wrap of the residue moves the frequency by 96 to 195 ppm for a few hundred cycles with no loss of lock (longest run 594 decisions). With the shorter start-up, on the tt fits without the DCO noise, 15 + 64 locks at up to 35.8 us and 15 + 65472 and 14 + 53197 (near 13/16) do not lock from reset trims, while with calibrated trims all lock within 19.1 us (design note "model: a channel near 13/16 does not lock from reset trims either"). The model presets the trims from the corner's trim curve, and the logic by NINT from a curve into which each rise of lock writes the trims in use (R28), which starts from its reset values on a first power-up. Listed with the model rows.
   * - S5
     - NINT and NFRAC checked one write at a time turn a legal channel change into a wrong frequency.
     - Writes go to shadow registers, and the pair is checked together when a restart applies it.
     - Built (rtl/registers.sv). The logic bench refuses (19, 0), (18, 1) and (11, 65535) with the old pair kept, and takes (12, 0) and (18, 0).

3. Findings on the first transistor cut
=======================================

The blocks, the logic and the benches of the first landing were read as netlists and waveforms, and
each case below was shown by a block bench, a scratch deck at the named corner, or the behavioural loop
in Icarus. The fix went into the architecture before any repair.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 16 12

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - The unfiltered bias and starve chain put L(1 MHz) near -77 dBc/Hz at 800 MHz tt, so the DCO alone
       gave 26 to 67 ps rms above the loop.
     - breaks jitter
     - RC filter on the starve bias at the DCO (corner of 100 kHz or less), L of 1 um or more on every
       mirror that carries starve current, and an estimate of L(f) by source.
     - dco bench noise figures, model.jitter_ps
     - Built (circuits/dco.spice). With the ring 2.5 times wider and 0.45 um nfets the dco bench's estimate is L(1 MHz) = -95.3 dBc/Hz at tt (838 MHz), -93.2 at ss and -94.6 at ff (CI run at 161d4ec, the same in the CI run at 94b7843), short of the -99 dBc/Hz design aim, with the ring nfets leading at tt and ss and the vf chain at ff. The model still slips cycles on this noise. Listed as dco_phase_noise. The second cut, which filters the starve bias at about 2 kHz, is built on its own branch and is not in the design (section 5).
   * - R2
     - At ss and -40 C the fastest code reached 893 MHz, below the 900 MHz top of the range.
     - breaks range at a crossing
     - Top end raised to 930 MHz or more at every corner and crossing.
     - dco bench at the crossings
     - Built. f(band 0, fine 1023) is 1028.5 MHz at ss and -40 C on the wider ring (project row range_high_cold, CI run at 94b7843).
   * - R3
     - The trims reached 75.7 to 128 ps at ss and 46.6 to 97.5 ps at ff, so channels above about 722 MHz at
       ss and below about 641 MHz at ff could not calibrate.
     - breaks span, residual bound, spur
     - Faster base element and wider trims (tau_f 66 to 110 ps, tau_r 58 to 96 ps), calibration at 600 and
       900 MHz.
     - dline bench coverage figures at 600 and 900 MHz
     - Built (circuits/cancel.spice). trim_miss_600_ps and trim_miss_900_ps are 0 at tt, ss and ff (project rows). At the crossings ss at -40 C misses 900 MHz by 3.6 ps and ff at 1.71 V and 125 C misses 600 MHz by 14.3 ps (listed).
   * - R4
     - The behavioural loop entered TRACK with the integral 4 to 5 K_P off after an unbalanced window and
       reached 344 ps after 462 cycles. Every check had stopped at cycle 100.
     - breaks lock phase
     - A window whose decisions are unbalanced is not settled. Tests run 1,000 cycles past TRACK and report
       the largest excursion.
     - logic tests and model long runs
     - Built (rtl/loop_filter.sv). A gear's first window only sets the reference, and an unbalanced window is not settled. Up to 3 of 50 behavioural seeds a gain still pass 30 ps rms over some 32-cycle window in TRACK (listed strict xfail).
   * - R5
     - With mismatch at ss the tap and mux paths spread by 3.0 to 3.2 ps rms, which put 4.2 ps of residual
       through the mux.
     - breaks residual
     - Per-path inverters and gates sized for matching, sharper edges into them.
     - residual row with 10 samples, mux spread figure
     - Not met. With one repeated mux cell and a two-stage tap buffer the paths spread 1.48 to 2.34 ps rms at ss over 10 mismatch samples (CI run at 94b7843, project row mux_match, listed), and the residual row is met (1.71 to 2.63 ps). Part of the figure is the bench's own unit-delay trend between two runs.
   * - R6
     - At ss the feedback line's reset edge took 10.5 ns to reach tap 22, so a select moving at ld put a
       220 ps runt on fb_d.
     - may upset the detector
     - A reset edge that empties each line before ld at ss.
     - dline bench edge counts with the loop's div width and ld time
     - Built differently. The fb input is a latch set by div and held while ref_buf is high, so both lines are full, not empty, when the selects move at ld. extra_edges is 0 at tt, ss, ff and in every ss mismatch sample.
   * - R7
     - The full transistor loop runs at 2.4 to 3 s a simulated ns, so 100 cycles take over an hour.
     - lock rows cannot be judged
     - The specification's two-run form at every corner.
     - loop bench at tt, ss and ff
     - Built (benches/loop.py).
   * - R8
     - Mismatch samples of the binary fine DAC gave negative steps at carries of bits 9 to 6.
     - the loop can hang at a carry
     - The 4 MSBs are thermometer-decoded into 15 equal units.
     - least step at every carry with 10 mismatch samples, a project row
     - Built. The least carry step with 10 mismatch samples is 0.96 LSB at tt, 1.03 at ss and 0.78 at ff on the wider ring (project row dac_monotonic, CI run at 94b7843).
   * - R9
     - At ss the fine range of the feedback trim was 4.5 to 6.5 ps against coarse steps of 5.5 to 7.8 ps,
       so some unit delays were out of reach.
     - breaks residual
     - Fine range at least 1 ps past the largest coarse step at every corner.
     - dline bench figure, a project row
     - Built. With trim segments for a coarse step of 22 fine steps the fine range passes the largest coarse step by 2.53 ps at tt, 1.59 ps at ss and 2.88 ps at ff (dline bench, build/sim/s7-dline-tt, s7-dline-ss-mm and s7-dline-ff, project row fine_over_coarse). The largest fine step is 0.67 and 0.76 ps at tt and ff (row fine_trim_step, listed).
   * - R10
     - The loop bench's open-loop correction had the wrong sign and started the loop 53 to 63 ps off, not 40.
     - the rows' start is wrong
     - Sign corrected, bias settled first, the first difference checked against the preset.
     - loop.first_difference_ps
     - Built. An aim run of the held cycles now moves the reference by its measured first difference before the settling run (design note "loop: the ss settling run started 12 ps off its preset"). The settling run then started at 40.01 ps at tt (CI run at 161d4ec) and 39.47 ps at ss (loop bench on the first ring), where it had started 52.16 ps off.
   * - R11
     - The line calibration stopped after two passes through the mux and searched on internal taps.
     - residual not taken at the rest point
     - Iterate through the mux until the rest point repeats.
     - dline bench
     - Built. The dline bench iterates through the mux until the rest point repeats, at 600 and 900 MHz.
   * - R12
     - The logic was synthesised with a gear window of 32 but every loop run used 16, and it was tested at
       one DCO gain.
     - the tested logic is not the product
     - One gear window, tested at each corner's measured gain.
     - logic tests at three gains
     - Built. GearWindow 32 is the one value synthesised and tested, at the three gains the dco bench measured.
   * - R13
     - A mutant doubling TRACK's proportional and integral steps passed every test.
     - a factor of 2 in bandwidth unseen
     - A test of TRACK's exact steps.
     - logic unit tests
     - Built. tests/test_rtl_units.py checks TRACK's steps exactly, and three mutants with a doubled step fail it.
   * - R14
     - A tool rebuilt the sign-off command's environment to run the loop without its time limit.
     - copy of the sign-off command
     - Removed. ``make`` runs the two-run loop at tt through ``signoff sim``.
     - README commands on a fresh clone
     - Built. tools/long_run.py is removed, and make runs the loop bench at tt through signoff sim.

4. Findings on the revised plan
===============================

The revised plan was read once more by arithmetic alone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 16 12

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - P1
     - The FLL's gain from two 64-cycle counts after BAND reads 0.43 to 1.74 times the true gain, and a
       zero read gives a K_P of the wrong sign.
     - breaks bandwidth, can unlock
     - A deliberate step of 128 codes each way with two 128-cycle counts, clamped to 100 to 280 ppm a code.
     - model.bw_mhz, model.lock_us, logic bench at three gains
     - Built (rtl/fll.sv). The logic bench reads 177.0 to 179.7 ppm a code at tt against 180.1 true.
   * - P2
     - A 100 kHz bias filter is still 39 % short of its final value when BAND starts.
     - breaks cold start
     - A switch across the filter's resistor, closed through BIAS and BAND, in the model too.
     - model.lock_us, dco bench start-up
     - Built. dco_fast is high in BIAS and BAND only, in the logic and in the model.
   * - P3
     - The filter's designed reload at a gear shift moves the fine word against the last decision, so a sign
       count on the fine word fails a correct design.
     - false failure of lock_sign
     - sign_errors judges the analog path only. The phase step comes in ACQ and the shift after it settles.
     - loop.sign_errors, loop.agreement_pct
     - Built. sign_errors judges the decision against the measured time difference and the DCO period against its fine-word change. It read 0 at tt, ss and ff in the CI run at 94b7843, and 3 at ss in the CI rehearsal at bcbf369, all of them periods that moved against their fine-word change (listed as lock_sign, R15).
   * - P4
     - A short settling run with the integral loaded from its own window mean leaves it 1 to 3 K_P off.
     - breaks lock phase
     - The shift loads the window mean of the whole fine word. The settling run starts in the 4x gear near its shift.
     - loop.phase_ps, logic bench's largest excursion
     - Built. The shift loads the window mean of the whole fine word, and the settling run starts in the 4x gear near its shift.

5. Findings on the loop at every corner
=======================================

The third reading took the netlists, benches, model and logic as they had landed and showed each case
below by a run. The table gives the state of the project against each case. A case marked open is
listed in the project's pending list with its best figure.

The oscillator's second cut, which answers R15 and R19 to R23, is built on its own branch and is not
in the design. The loop bench's transistor run at tt stopped on it, because its ring is
under-resolved at the truncation tolerance of the co-simulated decks (design note "loop: second-cut
ring runs 3 % fast in the transistor run"). Those cases therefore stay open on the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 40 18 36

   * - case
     - failing case
     - covered by
     - status
   * - R15
     - One fine code across a bit-5 carry moves the DCO 11 times its settled step for several ns.
     - dco bench carry_phase_ps, fine_settle_ns
     - Open (listed as dco_fine_settling and lock_sign). The fine code settles in 10.30, 13.56 and
       8.61 ns at tt, ss and ff (dco bench, CI run at 94b7843). That settling is the likely cause of
       the 3 sign errors at ss in the CI rehearsal at bcbf369. The second cut switches the DAC's units
       into the tail nodes and is not in the design.
   * - R16
     - sign_errors passes a DCO that does not respond.
     - loop.sign_errors
     - Open. Each code change is not yet judged by size (listed as loop_settle_noise).
   * - R17
     - agreement_pct compares two bang-bang sequences in the band plates' start-up drift.
     - loop.agreement_pct
     - Open (listed as agreement). The model is not yet replayed on the transistor run's own
       decisions, and the band plates still float (R23). agreement_pct reads 135.5 % at tt on the
       lean logic (loop bench, build/sim/s7-int-loop-tt).
   * - R18
     - The settling run's DCO has no noise and its gear shift is forced.
     - loop.lock_ppm, loop.phase_ps
     - Open. The shift fires by the logic's own rule from a window preset one ld before its close
       (design note "loop: where the settling run's gear shift falls in 75 cycles"). On the lean
       logic the settling run at tt entered TRACK on cycle 51 of its 89 logged cycles
       (build/sim/s7-int-loop-tt). A shift from a state preset at the start is not reached in 75
       cycles, and the DCO still carries no noise.
   * - R19
     - Starve mirrors of unequal L give 446 ppm a code at ff.
     - dco bench gain at the channel words
     - Open (listed as dco_fine_step_spread). The fine step spans 66.1 to 346.7 ppm a code over the
       corners and crossings (dco bench, CI run at 94b7843 and crossing runs). The second cut's
       equal-L tails are not in the design.
   * - R20
     - The ISF's constant part comes from the floating plates' drift.
     - dco bench noise figures
     - Open. The dco bench still takes the ISF from kicks in a single run, with no unkicked twin
       and no DC-injection guard. Both exist only with the second cut.
   * - R21, R22
     - The bias core's flicker reaches the ring below 100 kHz, and the vp branch buys nothing.
     - dco bench noise figures, model rows
     - Open (dco_phase_noise and the model rows). The second cut's 2 kHz bias filter is not in the
       design.
   * - R23
     - The band bank's off plates float.
     - dco bench band_settle_ppm
     - Open (listed as dco_band_drift). The second cut's band keepers are not in the design.
   * - R24, Q1
     - A fixed beta_P cannot hold the bandwidth, and lag statistics move with the channel.
     - model.bw_mhz on four channels, logic bench regulator cases
     - Built in the model and the logic (rtl/kp_regulator.sv): K_P follows the decisions'
       correlation with the regulator's own probe. Open on three counts. On the fitted DCO noise
       every regulated run slipped and voided its rows (model bench at tt and ff,
       build/sim/s7-model-tt and s7-model-ff). With the fits lowered to the DCO's noise aim the four
       channels' bandwidths stood 58, 19 and 73 % apart at tt, ss and ff against 15 %, because on
       undithered channels the regulator drives K_P down until the loop slews (design note "model:
       the K_P regulator pulls undithered channels into slewing"). A rule that raises K_P after a
       run of 128 equal decisions gave 4.3 to 7.4 % on a scratch copy of the model and is not in
       the design. The logic bench's regulator_noise case fails on the lean logic, with a loop gain
       of 0.0622 against 0.0674 (build/sim/s7-lean-logic).
   * - R25
     - The DAC's slope at the lock word may be twice that at mid-scale.
     - dco bench slope figure
     - Open. The regulator sets K_P in TRACK.
   * - R26
     - The model's slip check missed edges consumed against divider cycles.
     - model bench slip_runs
     - Built. Slips are counted both ways in every run and void that run's rows. A regulated run
       now stops at its first slip.
   * - R27
     - The jitter transfer used a typed-in modulation.
     - model.bw_mhz
     - Built. The modulation is scaled to the run's own sigma_t.
   * - R28
     - ALIGN hands over with reset trims on near-integer channels.
     - model.lock_us
     - Built in the model (trims from the corner's trim curve) and the logic (a trim curve by NINT into
       which each rise of lock writes the trims in use). On a first power-up the logic's curve starts
       from its reset values.
   * - R29
     - One CI run took about 830 core-minutes.
     - CI record in doc/runs/ci_time.txt
     - Built: measures inside the control block, one band-sweep deck, the divider probe from the DCO's
       period, a bracketed trim search, mismatch samples from the nominal trim curve, lean fits, one
       time limit a bench. The loop's aim, settling, phase and transistor decks use KLU. The dline
       bench resets its lines at the default truncation tolerance and stops each probe at the last
       tap, which took it from 12.7, 11.2 and 14.0 to 8.8, 7.2 and 12.9 minutes at tt, ss and ff
       (build/sim/s7-dline-tt, s7-dline-ss-mm and s7-dline-ff). The model's TRACK runs go through
       one loop and a regulated run stops at its first slip, which took the model's part from 2.3
       to 4.0 down to 0.6 to 1.5 CPU-minutes a corner (the model alone in Python on the tt fits).
       The CI run at 9107f2e took 23.5 minutes of wall time and 276.5 core-minutes (doc/runs/ci_time.txt).
       The model, flow and dco_steps benches, still over their budget a run, are listed as
       bench_run_time.
   * - R30, R31
     - clk_ld was constrained at 13.333 ns, and the filter and the flow grew.
     - flow bench
     - Built in part. clk_ld is timed at 18.44 ns in flow/boxtick.sdc with its reason. The filter
       steps by shifts of K_P with one candidate word for each decision, each LMS keeps one
       correlation register, and the FLL sums its product one digit a cycle. Global route holds
       back 85 % of met1, 50 % of met2 and 30 % of the layers above (flow/fastroute.tcl). The flow
       bench runs in CI. Idle clk_ref blocks are clock-gated. Run alone (NUM_CORES=3,
       build/sim/s7-gate-flow) it routed 13,532 cells with no violation in 24.3 minutes, with
       +0.15 ns of setup slack at the slow corner and +0.10 ns of hold slack at the fast corner.
       Open: the logic is 12,254 cells after synthesis against 8,000, the flow takes 24.3 minutes
       against 20, and the logic draws 9.36 mW at tt against 3 mW (listed as logic_lean_filter,
       flow_time and logic_power).
   * - R32
     - make stopped after 9 minutes on a fresh machine.
     - make on a fresh clone
     - Built. make install is the one install step of make and .ci/run, and every bench imports what it
       needs before it simulates.
   * - Q2
     - A 50-cycle settling run reads its lock rows before TRACK.
     - loop.lock_ppm, loop.phase_ps
     - Built. The settling run holds 85 cycles after the held ones.
   * - Q3
     - A gain step about the corrected word costs the cold start, and lock was judged on the flag.
     - model.lock_us, lock_flag_us
     - Built. lock_us stays the end of the first 32-cycle window within 100 ppm that holds for 512
       cycles, and the flag's time is printed apart.
   * - Q4
     - A held bias freezes the ring's temperature response.
     - dco bench drift figure
     - Open (listed as review_S2). No drift figure with the band held, locked at one end of the
       temperature range and moved to the other, exists yet.
   * - Q5
     - The locked power row holds the transistor blocks only.
     - flow.power_mw, loop.power_mw
     - Built as the project rows logic_power (at most 3 mW) and block_power (at most 21 mW).
       logic_power is not met. The flow bench reads 9.36 mW at tt with the toggle rates of a
       locked logic run (build/sim/s7-gate-flow), with 962 flip-flops still clocked in lock. The transistor blocks read 9.09 mW at tt on the lean logic
       (build/sim/s7-int-loop-tt).
   * - Q6
     - At ss the extracted ref line cannot reach channels near 900 MHz, and lock rises before the LMS
       calibrates.
     - datasheet sections 3, 4, 8, 9
     - Stated in the datasheet. The extracted residual row at ss is listed as cancel_layout.
