=====================================
loop: run time of the two-run bench
=====================================

1. Design
=========

The full transistor loop (about 1,180 MOSFETs with the kit buffers) runs at 2.4 to 3 s a simulated
nanosecond, so 100 reference cycles take over an hour a corner. The loop bench (``benches/loop.py
loop``) takes the specification's two-run form instead: fits at the corner, then a settling run with
the cancellation path and bias on transistors and the DCO and mmd behavioural, and ten reference
cycles with every block on transistors. The work is split into two lanes of one ngspice run each,
and each run starts as soon as the fits that it needs are in.

.. list-table::
   :header-rows: 1

   * - lane
     - steps in order
   * - clock
     - DCO probe, the ends of five bands around the probe's band, spread and dense runs with the
       mmd; phase run of the clock path through the held cycles; transistor run
   * - lines
     - line calibration; detector offset and ramp, while the DCO's fits finish; aim run; settling
       run (85 cycles after the held ones)

The fits leave out the tuning map and the phase-noise estimate, which no loop figure reads (see the
note on the band estimate). The model bench fits both, in its own run.

2. Measured at tt
=================

The bench was run through ``signoff sim signoff/boxtick.toml loop --corner tt``, on a machine whose
load fell from about 13 on 8 cores (a whole sign-off run beside it) to under 1 by the end. The
earlier record (fits with the map and the phase noise, 59 cycles in the settling run, a quieter
machine) took 34.0 minutes.

.. list-table::
   :header-rows: 1

   * - lane
     - part
     - simulated
     - minutes
   * - clock
     - DCO probe, ends of five bands, spread run, dense run with the mmd
     - 4 + 10 + 9 + 3 codes
     - 6.28
   * - clock
     - phase run
     - 76 ns
     - 2.65
   * - clock
     - transistor run
     - 260 ns
     - 23.09
   * - lines
     - line calibration, probes in one ngspice session
     - 3 probes, lead run
     - 1.67
   * - lines
     - detector offset and ramp
     - 5 decisions, 1 ramp
     - 2.34
   * - lines
     - aim run
     - 48 ns
     - 1.26
   * - lines
     - settling run
     - 87 cycles, 1.78 us
     - 30.43

The bench took 38.0 minutes and 64.3 CPU minutes. The settling run took 29.4 points and 1.03 s a
simulated nanosecond, the transistor run 5.3 s. The lines lane waited 2.3 minutes for the DCO's fits.
An earlier run of the same bench with the band taken from the envelope alone, on a machine at a
load of 8 to 10 throughout, took 46.5 minutes (settling run 39.7, transistor run 29.7).

3. Against the budget
=====================

The budget gives the bench 37 core-minutes a corner: fits 5, the settling run 22 beside the
transistor run 10. The run at tt spent 68 in its two lanes: fits 10.3, the aim and settling runs
31.7, and the phase and transistor runs 25.7. The settling deck's points are set by the two line
transits each cycle (see the note on its time step), and every point costs about 4 Newton iterations
of a 4,294-equation matrix, so its time follows its length: 85 cycles at 1.0 to 1.6 s a nanosecond,
by the machine's load. The largest parts of the fits are the dense run with the mmd (about 3 minutes
for 223 ns, most of it the DAC's 30 ns settling after each code change) and the five detector
decisions, each a separate ngspice run of 25 ns that pays about 20 s of deck reading and device
expansion.
