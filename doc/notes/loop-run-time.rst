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
     - DCO tuning map, fine table and mmd timing; phase run of the clock path through the held
       cycles; transistor run
   * - lines
     - line calibration and detector offset; settling run; DCO phase-noise estimate

2. Measured at tt
=================

The loop bench at tt (``signoff sim`` with the bench's limit raised to 45 minutes, on a machine
shared with other runs at a load of 6 to 8 on 8 cores) took 34.0 minutes, spent as follows.

.. list-table::
   :header-rows: 1

   * - lane
     - part
     - simulated
     - minutes
   * - clock
     - DCO map and its probe, fine table, mmd timing
     - 128 windows, 12 codes
     - 7.96
   * - clock
     - phase run
     - 76 ns
     - 2.55
   * - clock
     - transistor run
     - 260 ns
     - 21.9
   * - lines
     - line calibration and detector offset
     - 5 probes, tap 0 through the multiplexers, 5 decisions
     - 6.10
   * - lines
     - settling run
     - 61 cycles, 1.23 us
     - 23.7
   * - lines
     - DCO phase-noise estimate
     - kick and noise runs
     - 2.26

The transistor run took 5.0 s a simulated nanosecond, about twice the figure measured on the
first cut, with the DCO's starve mirrors now at 1 um and the machine loaded. The settling run took
1.16 s a nanosecond (see the note on its time step). The settling lane waited 2 minutes for the DCO
fits.

3. Against the 30-minute limit
==============================

Each lane needs 32 to 34 minutes at tt: the settling run (61 cycles) follows the line calibration
and the DCO fits, and the transistor run follows the DCO fits and the phase run. The bench therefore
times out at the configuration's 30 minutes, and the loop rows stand open for time. The parts that
could move are the DCO map (4.2 minutes with its probe, for a figure that only the model's band
search uses), the phase run, and the settling run's length, which is set by the gear shift (24
cycles in MID, then the 32 cycles in TRACK that lock_ppm and phase_ps are taken from).
