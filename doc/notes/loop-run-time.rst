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

The bench was run through ``signoff sim signoff/boxtick.toml loop --corner tt`` on a machine shared
with three other benches (load 8 to 10 on 8 cores). The earlier record (fits with the map and the
phase noise, 59 cycles in the settling run, a quieter machine) took 34.0 minutes.

.. list-table::
   :header-rows: 1

   * - lane
     - part
     - simulated
     - minutes
   * - clock
     - DCO probe, spread run, dense run with the mmd
     - 4 + 9 + 3 codes
     - 5.53
   * - clock
     - phase run
     - 76 ns
     - 2.44
   * - clock
     - transistor run
     - 260 ns
     - 29.73
   * - lines
     - line calibration, probes in one ngspice session
     - 3 probes, lead run
     - 2.06
   * - lines
     - detector offset and ramp
     - 5 decisions, 1 ramp
     - 3.52
   * - lines
     - aim run
     - 48 ns
     - 1.18
   * - lines
     - settling run
     - 87 cycles, 1.78 us
     - 39.73

The bench took 46.5 minutes and 74.6 CPU minutes. The settling run took 29.5 points and 1.34 s a
simulated nanosecond, the transistor run 7.6 s. The lines lane waited 0.3 minutes for the DCO's fits.

3. Against the budget
=====================

The budget gives the bench 37 core-minutes a corner: fits 5, the settling run 22 beside the
transistor run 10. The run at tt spent 84 in its two lanes: fits 11.1, the aim and settling runs
40.9, and the phase and transistor runs 32.2. The settling deck's points are set by the two line transits each cycle
(see the note on its time step), and every point costs about 4 Newton iterations of a 4,294-equation
matrix, so its time follows its length: 85 cycles at 1.3 to 1.6 s a nanosecond. The largest parts of
the fits are the five detector decisions, each a separate ngspice run of 25 ns that pays about 20 s
of deck reading and device expansion, and the dense run with the mmd (3 minutes for 223 ns, most of
it the DAC's 30 ns settling after each code change).
