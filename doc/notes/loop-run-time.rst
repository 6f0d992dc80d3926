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

The aim, settling, phase and transistor decks use the KLU solver. Each of them ends its control
block with ``rusage all``, and the bench prints the CPU minutes, CPU seconds a simulated nanosecond
and Newton iterations a nanosecond of every run (``settle_run_cpu_s_per_ns`` and the like) beside
its wall-clock minutes. The CPU figures are ngspice's own count of the transient, so they hold on
a loaded machine, where the wall-clock minutes do not.

2. Solver
=========

KLU was first left out because it stalled for over ten minutes in the operating point at ff. That
was no longer seen once ``gminsteps=0`` sent ngspice straight to source stepping. The decks below
were run as scratch copies of the bench's decks at tt (same logic and fits), with the headers of
each corner, one ngspice thread and ``rusage all``, two runs side by side on a machine at a load of
5 to 8.

.. list-table::
   :header-rows: 1

   * - deck
     - corner
     - simulated
     - solver
     - transient CPU (s)
     - operating point
   * - transistor
     - ff
     - 20 ns
     - default
     - 91.1
     - 38 s, 2,715 iterations
   * - transistor
     - ff
     - 20 ns
     - KLU
     - 69.1
     - 30 s, 3,688 iterations
   * - transistor
     - ss
     - 20 ns
     - KLU
     - 57.3
     - 69 iterations
   * - settling
     - ff
     - 30 ns
     - KLU
     - 30.7
     - 636 iterations
   * - phase
     - ff
     - 20 ns
     - KLU
     - 27.1
     - converged
   * - settling
     - tt
     - 400 ns
     - default
     - 501.1
     - converged
   * - settling
     - tt
     - 400 ns
     - KLU
     - 331.9
     - converged

The settling and phase decks at ss (30 and 20 ns, KLU) found their operating points in 73 and 81
iterations. On the settling deck at tt both solvers took the same 11,900 time points and 60,100
iterations, and KLU cut the factor and solve time from 145 s to 39 s. The device load (255 s with
KLU) is now 77 % of the transient. Over those 19 reference cycles the detector's decisions were the
same and fb_d - ref_d moved by at most 0.35 ps.

To set a scale for the transistor deck's own numerical spread, its 260 ns run at tt was repeated
with KLU and with KLU and a 24 ps step limit in place of 25 ps. The first fb_d - ref_d after the
held cycles read 35.36 ps (default solver), 37.06 ps (KLU) and 35.96 ps (KLU, 24 ps), and the third
-23.10, -21.74 and -23.70 ps. The DCO's 40th edge moved by at most 0.53 ps. A change of solver thus
moves the differences by no more than a 1 ps change of the step limit does. Over the full run the
count and sign errors stayed 0, pulse_min_pct moved from 46.48 to 46.44 % and power_mw stayed
9.09 mW. agreement_pct moved from 134.9 to 120.9 %. It is the rms difference of the run's trajectory
from the model's over six cycles, as a share of the first difference, and the model starts from
that first difference, so the first difference's move of 1.7 ps moved it by 14 points.

The fits' DCO decks keep the default solver. On the dense run at tt KLU moved the three window
frequencies by +9, +41 and -20 ppm and the fine settling delay from 0.815 to 0.829 ns. Those moves
were not measured against the run's own spread, and they would move the preset word of every later
run.

3. What sets the time points
============================

The settling deck takes 29.5 points a nanosecond, a quarter of the attempted points are rejected,
and each attempt costs 3.8 Newton iterations. The points are set by the two line transits each cycle
(see the note on its time step). The breakpoints were not counted in the run. The deck's sources
(the reference pulse, three time marks on the held div edges, and the bridged div, ld and select
changes) can set a few tens a cycle, against about 590 points. The co-simulated logic reported 13
time reversals in the whole run.

The transistor deck takes 58 points a nanosecond. Its 25 ps step limit (50 steps an 800 MHz cycle,
the kit's rule for frequency) forces 40 of them, and the ring's edges the rest. 22 % of the
attempts are rejected.

Driving the static trim pins of the settling deck through 1 kohm in place of their kit buffers
(96 of its MOSFETs) took 5 % off the CPU time of a 400 ns run, but moved fb_d - ref_d by up to 8 ps
while the decisions stayed the same. The trim nodes carry the lines' switching through their gate
capacitance, which the kit buffer likely holds differently from a resistor, so the buffers
stay.

4. Length of the transistor run
===============================

The transistor run covers 260 ns. The ten reference cycles after the step take 200 ns of it, and
the other 60 ns are needed, as the table below shows.

.. list-table::
   :header-rows: 1

   * - time (ns)
     - part
     - why it stays
   * - 0 to 12.5
     - ring start from the operating point, mmd released at 10 ns, first div at 12.5 ns
     - the mmd must see a running ring
   * - 12.5 to 52
     - two held cycles; the logic takes over from the preset word at the first ld, and the filter
       takes its first step at the third, on the decision at 52 ns
     - the DCO's period falls from 1,262 ps at 10 to 20 ns to 1,258 ps by 30 ns, so a decision in
       the first held cycle would be judged against a drifting period
   * - 52 to 252
     - the 40 ps step, its slew in ACQ, the gear shift and eleven decisions
     - the figures' own cycles
   * - 252 to 260
     - the last decision, read 2 ns after its ref_d edge, and the last ld at 255.5 ns, which
       closes the last period that the sign check reads
     - at most 2 to 3 ns could go

The phase run, which aims the reference for the transistor run, now stops at 62 ns in place of
76 ns. It reads its last held ld edge at 55.6 ns (55.7 ns at ss, 55.5 ns at ff), and a scratch
repeat of the tt phase deck to 62 ns gave the same div and ld edges to 0.1 ps.

5. Fits
=======

The detector's offset is found by a bisection that starts at zero and runs an end of the span only
when the bracket reaches it. At tt the offset of -2.74 ps now takes three decisions in place of
five, with the same bracket and the same offset. The other fit steps are unchanged, because every
figure of the bench reads them.

.. list-table::
   :header-rows: 1

   * - step
     - before (min)
     - after (min)
   * - DCO probe, ends of five bands, spread run, dense run with the mmd
     - 6.28
     - 7.66
   * - line calibration
     - 1.67
     - 1.59
   * - detector offset
     - 2.15
     - 1.77
   * - detector ramp
     - 0.19
     - 0.25

The fits were not timed in CPU. The after column was taken at a load of 9 to 10 on 8 cores, and
the before column at a load falling from 13 to under 1, so only the detector's drop from five
decisions to three is the bench's own.

The model bench (``signoff sim signoff/boxtick.toml model --corner tt``) fits the same parts and
the tuning map and phase-noise estimate besides, because the model reads every one of them (its
band search reads the map, and its DCO noise comes from the estimate). It was run at tt at a load
of 4 to 6, with the same fitted values as the loop bench. The before column is an earlier run of
the same bench whose machine load was not recorded, so only the detector's drop is the bench's own.

.. list-table::
   :header-rows: 1

   * - step
     - before (min)
     - after (min)
   * - DCO probe
     - 1.04
     - 0.82
   * - channel's band, spread and dense runs
     - 6.25
     - 3.96
   * - phase-noise estimate
     - 2.10
     - 1.23
   * - detector ramp
     - 0.34
     - 0.14
   * - line calibration
     - 2.59
     - 1.19
   * - detector offset
     - 4.32
     - 1.37
   * - tuning map
     - 3.12
     - 1.90
   * - sum of the steps
     - 19.8
     - 10.6

The fits took 6.2 minutes of the bench's 6.7. The sum of the steps is still twice the model bench's
5 core-minutes for fits.

6. Measured at tt
=================

The bench was run through ``signoff sim signoff/boxtick.toml loop --corner tt`` with the changes
above except the shorter phase run, on a machine at a load of 9 to 10 on 8 cores. The earlier
record is the run at tt recorded at ``b17617b`` (default solver, five detector decisions), which
took 38.0 minutes and 64.3 CPU minutes.

.. list-table::
   :header-rows: 1

   * - part
     - before (min)
     - after (min)
     - after, CPU (min)
     - after, CPU s a ns
   * - fits, both lanes
     - 10.3
     - 11.3
     - not read
     - not read
   * - aim run
     - 1.26
     - 0.81
     - 0.75
     - 0.94
   * - settling run (1.78 us)
     - 30.43
     - 25.74
     - 25.69
     - 0.87
   * - phase run (76 ns)
     - 2.65
     - 1.79
     - 1.73
     - 1.37
   * - transistor run (260 ns)
     - 23.09
     - 13.98
     - 13.71
     - 3.16
   * - whole bench
     - 38.0
     - 34.2
     - about 53
     -

The figures moved as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - lock_ppm
     - 10.66
     - 10.66
   * - phase_ps
     - 6.20
     - 5.38
   * - count_errors
     - 0
     - 0
   * - sign_errors
     - 0
     - 0
   * - pulse_min_pct
     - 46.48
     - 46.48
   * - power_mw
     - 9.090
     - 9.090
   * - first_difference_ps (transistor run)
     - 35.36
     - 35.94
   * - agreement_pct
     - 134.9
     - 135.5
   * - agreement_settle_pct
     - 27.5
     - 27.3
   * - settle_first_difference_ps
     - 40.46
     - 40.46

The fits were the same to the printed digits. In the settling run the decision log was the same
for the first 55 cycles. fb_d - ref_d matched the earlier record there, except in 13 single cycles
that moved by 0.15 to 3.0 ps and came back in the next one. In TRACK one decision whose
fb_d - ref_d was -1.33 ps, 1.4 ps from the detector's offset of -2.74 ps, came out the other way,
and the loop took the same TRACK step one cycle earlier. The later cycles moved by up to 6 ps,
phase_ps fell from 6.20 to 5.38 ps and lock_ppm did not move. A decision that close to the offset is
within the deck's numerical spread (1 to 3 ps, section 2 and above), so this is the spread of
phase_ps itself, not an effect of the solver.

7. Measured at ff
=================

The bench was then run at ff (``--corner ff``) with every change above, the 62 ns phase run
included, at a load of 5 to 9. Every operating point converged under KLU, the transistor deck's
by source stepping in 42 s. The earlier record at ff is the run of the note on the bench's run time
at a load of 5, which took 51.1 minutes (fits 12.2, settling run 34.8, transistor run 35.4).

.. list-table::
   :header-rows: 1

   * - part
     - after (min)
     - after, CPU (min)
     - after, CPU s a ns
   * - fits, both lanes
     - 11.8
     - not read
     - not read
   * - aim run
     - 0.88
     - 0.75
     - 0.94
   * - settling run (1.78 us)
     - 23.82
     - 23.70
     - 0.80
   * - phase run (62 ns)
     - 1.70
     - 1.57
     - 1.52
   * - transistor run (260 ns)
     - 16.90
     - 16.08
     - 3.71
   * - whole bench
     - 32.6
     - about 54
     -

The settling run took 32.1 points and the transistor run 68.0 points a nanosecond. The figures were
lock_ppm 5.40, phase_ps 5.61, count_errors 0, sign_errors 0, pulse_min_pct 47.20, power_mw 10.26
and agreement_pct 64.2 (64.9 % in the CI run at ``94b7843``). No earlier run at ff on the present
design was kept to compare them with. ss was not run.

8. Against the budget
=====================

The budget gives the bench 37 core-minutes a corner: fits 5, the settling run 22 beside the
transistor run 10. At tt the bench now spends about 53: fits about 11, the aim and settling runs
26.4 and the phase and transistor runs 15.4 (CPU). At ff it spends about 54, with the settling run
at 23.7 and the transistor run at 16.1. The settling run is over its 22 minutes at tt, because 85
cycles at 0.87 CPU s a nanosecond take 26 minutes, and the transistor run is over its 10 at 3.2 to
3.7 s a nanosecond. The fits are twice their budget, and the largest parts are the dense run with
the mmd (about 3 minutes, most of it the DAC's 30 ns settling after each code change) and the
spread run (about 2 minutes).
