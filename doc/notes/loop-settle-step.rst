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

4. Where the points go
======================

The settling deck was run again at tt for 6 cycles after the held ones on the model bench's tt fits
(scratch copies of the deck through ``signoff sim``, ``rusage all`` after the run, one ngspice thread,
the machine at a load of 8 to 9 on 8 cores). It took 29.6 points a nanosecond and 1.28 s a simulated
nanosecond. Counted by their place in the reference cycle, the points fall as follows.

.. list-table::
   :header-rows: 1

   * - from the reference's rising edge
     - activity
     - points a cycle
   * - -1 to +1.5 ns
     - fb and ref fill both lines, the detector decides
     - about 225
   * - +3.5 to +7 ns
     - the selects move at ld through their kit buffers
     - about 60
   * - +10 to +14.5 ns
     - ref falls and both lines empty through every element and tap buffer
     - about 225
   * - the rest, about 8 ns
     - nothing switches, 200 ps steps
     - about 45

Each attempted point took 3.7 Newton iterations, a quarter of the attempted points were rejected, and
61 % of the time went into loading the 4,294 equations of about 720 MOSFETs. The points are therefore
set by the truncation error of the two line transits each cycle, which the design makes, and not by
the step limit.

.. list-table::
   :header-rows: 1

   * - variant
     - run
     - points a ns
     - iterations a ns
     - largest move of fb_d - ref_d (ps)
   * - trap, 200 ps step limit (kept)
     - 6 cycles
     - 29.6
     - not read
     - 0
   * - trap, 200 ps step limit (kept)
     - 1 cycle
     - 29.9
     - 149
     - not read
   * - trap, 1 ns step limit
     - 6 cycles
     - 27.7
     - 143
     - 1.8
   * - trap, 200 ps step limit (kept)
     - held cycles
     - 31.9
     - 159
     - 0
   * - gear, 200 ps step limit
     - held cycles
     - 48.6
     - 237
     - not read

A 1 ns step limit saves about 4 % of the iterations and moves the differences by up to 1.8 ps, which is the
size of the deck's own numerical spread, so the limit stays at 200 ps. Gear integration takes 49 %
more iterations than trap on the held cycles and was stopped there. In the loop bench at tt the
settling run of 85 cycles after the held ones took 30.4 minutes (29.4 points and 1.03 s a simulated
nanosecond, the machine's load falling from 13 to under 1) and 39.7 minutes in an earlier run at a
load of 8 to 10, against the 22 core-minutes of the budget. With the KLU solver the same run took
29.5 points and 0.87 CPU s a simulated nanosecond, 25.7 minutes at a load of 9 to 10 (see the note
on the loop bench's run time).

