==============================================================
loop: where the settling run's gear shift falls in 75 cycles
==============================================================

1. Design
=========

The settling run starts 40 ps off lock in the 4x gear. The step slews out in about 10 equal
decisions, and lock_ppm and phase_ps come from the last 32 cycles, which must all be in TRACK. The
shift's window must therefore follow the slew, so the run holds about 10 + 32 cycles in the 4x gear
and 32 or more in TRACK (design review, third round, Q2). The run held 24 cycles in the 4x gear and 35 in
TRACK, so its shift window began before the slew had ended.

2. The logic's own rule
=======================

The MID to TRACK rule was run on the noiseless loop model with the model bench's tt fits (band 19,
267 ppm a code), the same 40 ps step and the 4x gear, from several preset states of the window.

.. list-table::
   :header-rows: 1

   * - preset state
     - TRACK from cycle
   * - filter as loaded at run, the first window only sets the reference
     - 97
   * - window preset one ld before its close, balanced and centred, closing at cycle 24
     - 25
   * - the same, closing at cycle 42 (kept)
     - 43
   * - window part-filled at the preset word, closing 8 cycles after run
     - 11 (inside the slew)
   * - the same, closing 11, 12, 13 or 16 cycles after run
     - 45, 45, 46, 52
   * - the same, closing 10 or 14 cycles after run
     - 111
   * - window restarted after the slew, reference at the integral or at the preset word
     - 111 to 113

Without a preset, the first window sets the reference and the second still holds the integral's
return from the slew, so the shift comes at cycle 97 and the run would need 130 cycles. A part-filled
window gets the shift near cycle 45 only for some closing cycles, one cycle either way pushing it past
100, which no corner would repeat.

3. Fix
======

The settling run keeps the window preset one ld before its close, now at cycle 42 (the slew of 10 and
one gear window). A settled window's shift still waits for a decision towards the window's mean. In
the first 77-cycle run at tt (loop bench, band 18, 326 ppm a code) the loop was still swinging by 15
to 20 ps at cycle 42, in runs of 6 and 7 equal decisions, so the shift waited 6 cycles and TRACK held
only 31 of the last 32 cycles, which failed the bench. The run therefore allows 8 cycles for that
wait and holds 85 cycles after the held ones.
The preset fills the window with the integral's value at that ld, so the shift loads about that value
rather than a mean over the cycles after the slew. A shift by the logic's own rule from a state preset
at the start (design review, third round, R18) is not reached in 75 cycles and stays open.

4. Lean filter
==============

The preset still names registers of the lean filter (``window_count_q``, ``window_sum_q``,
``word_sum_q``, ``early_count_q``, ``reference_q``, ``pending_q``, ``first_q``), and the settle rule
fires on it by the filter's own test. A shift now loads the integral at one ld and MID's steps give
way to TRACK's on the next. ``signoff sim signoff/boxtick.toml loop --corner tt`` on the lean logic
(the cells of commit 849f334) entered TRACK on line 51 of the settling run's 89 logged cycles, so
the last 39 were in TRACK. The figures against the run before the lean filter are given below.

==================  ==============  ==========
figure              before          lean
==================  ==============  ==========
lock_ppm            10.66           10.66
phase_ps            5.38            5.53
count_errors        0               0
sign_errors         0               0
pulse_min_pct       46.48           46.48
power_mw            9.09            9.09
agreement_pct       135.5           135.5
==================  ==============  ==========

The run took 28.8 minutes (settling run 23.9, transistor run 12.7). agreement_pct comes from the
transistor run's ACQ steps, which the lean filter left unchanged, and it still misses its row
(loop-agreement-tt.rst).
