===========================
Boxtick design review table
===========================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was drawn. Each finding below names a concrete failing case,
its severity, the fix taken into the architecture and the test or run that covers it. The status column
says what stands in the project now, and a check that is not built yet is listed in ``signoff/pending``.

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
     - Built. divider.mod_cycle is 1 at tt, ss and ff. The loop figure waits for the loop run.
   * - F2
     - The Johnson phase sampled at 50 MHz loses whole wraps for N of 16 and above, so the monitor alarms
       in lock and band search runs to band 0.
     - breaks monitor and start-up
     - Gray wrap counter on ph[7], synchronised into clk_ref and merged with the sampled phase.
     - logic bench at N = 12, 16.3 and 18
     - not built yet (monitor and band search)
   * - F3
     - A binary-search FLL needs 256-cycle counts at the end, so cold start takes 33 to 38 us.
     - breaks cold start
     - Measure-and-correct FLL with counts of 64, 64 and 256 cycles, exit within about 1,000 ppm.
     - model.lock_us with the DAC gain 20 % off
     - not built yet (sequencer and FLL)
   * - F4
     - A 10-bit fine DAC cannot give both a small step and a 7 % range.
     - breaks bandwidth or overlap
     - 15-bit fine word whose 5 LSBs a first-order modulator dithers into the 10-bit DAC.
     - dco.overlap_pct, model.bw_mhz
     - Built (rtl/fine_dither.sv). Fine step 111 to 264 ppm, fine range 11.9 % or more, overlap 69.8 % or more. Model not built yet.
   * - F5
     - With a fixed proportional step the detector gain moves with channel and corner, so bandwidth and
       peaking leave their limits.
     - breaks bandwidth, peaking
     - K_P regulated every 1,024 cycles to hold a 13 % sign-change rate, K_I = K_P/128.
     - model.bw_mhz and model.peaking_db
     - Built (rtl/gain_regulator.sv). See S1. Model not built yet.
   * - F6
     - A gear shift on a sign-change count leaves the integral far off, so TRACK cannot hold phase.
     - breaks cold start, lock phase
     - Stepped shift 16x, 4x, 1x on a settled integral mean, loading the integral with that mean.
     - loop.phase_ps, loop.pulse_min_pct, model.lock_us
     - Built (rtl/loop_filter.sv) with a time limit in each gear. The behavioural loop reached TRACK in all 500 seeds. Transistor loop pending.
   * - F7
     - A lock test on runs of 16 equal decisions never passes with a wandering DCO.
     - lock never rises
     - Lock on TRACK time, early density and the monitor. Loss of lock on a run of 1,024.
     - logic bench, model run lengths
     - not built yet (lock detector)
   * - F8
     - A 5-bit bank cannot span the process spread, and the dividers must count up to 2 GHz.
     - breaks range, overlap, divider
     - 6-bit bank, fine range of 10 % or more, dividers sized for 2.1 GHz.
     - dco rows at every corner, divider.miscounts
     - dco rows met at tt, ss and ff. divider.miscounts is 0 at tt, ss and ff. The fastest DCO code is 1.38 GHz at ff.
   * - F9
     - With plain sign-LMS the trim term alone fills the residual bound.
     - breaks residual bound
     - Sign-LMS that accumulates and steps past a threshold, tap differences of 1.5 ps or less.
     - dline.residual_ratio, dline.residual_ps
     - Built (rtl/sign_lms.sv). residual_ratio 0.91 at tt and 0.85 at ss. At ff the fb trim ends short of T_v/16 for 600 MHz (listed). The residual with mismatch at ss is listed.
   * - F10
     - A 4 us transistor loop takes 15 to 72 minutes a corner.
     - misses the CI time
     - 100 reference cycles from a preset 40 ps off lock, two-run form past 30 minutes.
     - loop bench run time in doc/runs
     - Built. divider.mod_cycle is 1 at tt, ss and ff. The loop figure waits for the loop run.0
   * - F11
     - The LMS paired a decision with codes already reloaded for the next edge.
     - calibration drifts
     - Decision capture, selects and LMS all on clk_ld.
     - logic bench, LMS sign test
     - Built. divider.mod_cycle is 1 at tt, ss and ff. The loop figure waits for the loop run.1
   * - F12
     - A stopped reference freezes every clk_ref block, so lock stays high.
     - fault not flagged
     - Watchdog on clk_pre forces lock low and lol high.
     - logic bench, reference stops and returns
     - not built yet (watchdog)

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
     - Still open and listed. In the behavioural loop the 13 % target pulled K_P from 30 to 12 to 14 ppm and raised the rms time error from 7.1 to 7.4 ps to 10.8 to 12.9 ps. To be settled on the model.
   * - S2
     - After lock at -40 C and heating to 125 C the fine range cannot follow the drift, because a band step
       can leave only 1.75 % of range on one side.
     - The fine range, or a slow glitch-free coarse control, must cover a band step plus full supply and
       temperature drift at fixed process, measured with the band held.
     - Not built yet. The drift row with the band held is listed.
   * - S3
     - The wrap count and the Johnson phase are sampled incoherently, giving errors of 16 counts.
     - A second copy of the wrap count, updated half a prescaler cycle later, is selected by the sampled
       phase.
     - Not built yet (monitor and band search). Listed.
   * - S4
     - With trims at mid-range the line error is a sawtooth that the acquisition gear follows, so the settle
       test never passes and the LMS, which ran in TRACK only, never removes it.
     - Each gear has a time limit and shifts with the integral's mean over that time, and the LMS runs in
       ACQ too.
     - Fixed in the logic (GearMaxWindows, LMS enabled in ACQ). Cold start from reset trims on near-integer channels waits for the model and is listed.
   * - S5
     - NINT and NFRAC checked one write at a time turn a legal channel change into a wrong frequency.
     - Writes go to shadow registers, and the pair is checked together when a restart applies it.
     - Not built yet (registers). Listed.
