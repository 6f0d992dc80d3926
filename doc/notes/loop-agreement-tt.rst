=================================================
loop: transistor step response 22 % off the model
=================================================

1. What failed
==============

In the loop bench at tt (``build/sim/loop-loop-tt``) the transistor run's response to the 40 ps
step in ACQ missed the agreement row: 22.2 % rms of the step over the 6 cycles before the gear
shift, against at most 20 %. The settling run's response in MID agreed within 15.2 % over 24 cycles.
Both responses start from the measured first difference (36.9 ps in the transistor run), with the
same K_P (130/16 LSB).

The table below gives fb_d - ref_d at the detector, cycle by cycle from the first decision, and
``boxtick.model.step_response`` for the same preset and gear.

.. list-table::
   :header-rows: 1

   * - cycle
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
   * - transistor run (ps)
     - 36.9
     - 20.2
     - 12.2
     - -9.4
     - -30.1
     - -41.0
   * - model (ps)
     - 36.9
     - 23.5
     - 6.3
     - -4.7
     - -24.5
     - -23.6

2. Cause
========

Not settled yet. In the same run the DCO, read between ld edges against the fitted table at the
code it was given, ran 256 and 354 ppm slow in the first two windows (the held cycles, while the
bias filter was shorted) and then within 130 ppm, except +281 ppm in the window after an 8-code
step. The fine DAC's chain settles in several nanoseconds (dco-fine-settling-chain), and the
model's step holds neither the start-up offset nor that settling. The last cycle carries most of the
difference, where the transistor loop overshoots by 17 ps more than the model.

3. Fix
======

None yet. The row stays open. The next steps are to start the transistor run later after the DCO's
start-up, and to check the model's DCO step against the transistor DCO's cycle-by-cycle response.
