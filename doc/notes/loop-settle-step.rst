===================================================
loop: time step and tolerances of the settling run
===================================================

1. What failed
==============

The settling deck (cancellation path and bias on transistors, behavioural DCO and mmd in
``loop_settle``) was budgeted at 0.5 to 0.9 s a simulated nanosecond, about 70 reference cycles in
20 minutes. The deck measured earlier took about 55 time points a nanosecond even where nothing
switched. It carried the 25 ps step limit of the transistor deck, which has an 800 MHz ring to
follow, so no stretch of it could take fewer than 40 points a nanosecond. The settling deck has no
ring.

2. What sets the step
=====================

With a 200 ps step limit, a reference cycle of the settling deck at tt holds about 7 ns in which
nothing switches, and there ngspice takes about 5 points a nanosecond. The other 13 ns carry the
rising edges through both lines, the slow reset edges that follow the falling edges of ref and
div, and the select changes at ld. There the truncation error of the switching nodes sets 20 to 80
points a nanosecond, whatever the step limit.

The settings below were run on the first 40 ns of the deck at tt (scratch copies of the deck through
``signoff sim``, one ngspice thread, the machine shared with other runs). The reference is the
delay-line bench's own tolerance (trtol 1), and the last column is the error of the first
fb_d - ref_d against it.

.. list-table::
   :header-rows: 1

   * - settings
     - points a ns
     - Newton iterations
     - fb_d - ref_d error (ps)
   * - trtol 1, chgtol 1e-15 (reference)
     - 63
     - 12,429
     - 0
   * - xtrtol 7, chgtol 1e-15
     - 26
     - 5,901
     - +4.8
   * - xtrtol 2, default chgtol
     - 26
     - 6,053
     - +2.6
   * - xtrtol 7, default chgtol
     - 14
     - 3,727
     - +13.8
   * - xtrtol 7, default chgtol, reltol 2e-3
     - 9
     - 2,177
     - +21.8

3. Fix
======

The settling deck runs with a 200 ps step limit, ``xtrtol=7`` and ``chgtol=1e-15``, the tolerances
of the transistor deck. The looser settings move the detector's time difference by 14 to 22 ps,
which would swamp the 40 ps step. The remaining offset of about +5 ps against the delay-line fits
(taken at trtol 1) is why the first-difference check allows 8 ps.

In the loop bench at tt the deck took 24.9 points a nanosecond and 1.16 s a simulated nanosecond on
the shared machine (61 cycles in 23.7 minutes), so 70 cycles would take about 27 minutes. The run
length used at each corner and its time are in the loop bench's run records.
