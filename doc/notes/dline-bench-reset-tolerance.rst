=====================================================
dline: resets at the tight tolerance, probes too long
=====================================================

1. What was seen
================

After the search and the session were reworked, the delay-line bench still took 12.7 minutes at
tt, 11.2 at ss and 14.0 at ff, and 6.5 to 10.4 minutes for a mismatch sample, against 10 and 6
core-minutes in the architecture's budget. The run at tt (build/sim/h-dline-after-tt, at a load
of 8 to 9) was spent as follows.

=====================================  =====  ============  ========  ======  ======
deck                                   runs   simulated ns  points    s       s/ns
=====================================  =====  ============  ========  ======  ======
run through the multiplexers           1      482           19,266    574     1.19
probe (one edge, taps inside)          13     11.9 each     343-452   14 avg  1.2
deck reading and operating point       2      -             -         5       -
=====================================  =====  ============  ========  ======  ======

A copy of the run through the multiplexers cut to five periods (build/sim/s7-dline-scratch) gave
ngspice's own account: 3,729 equations, 4,045 accepted and 1,460 rejected time points, 19,917
iterations, 83 s of its 109 s in device evaluation, 11 s in factoring and 3 s in solving. Reading
and expanding the deck took 4.3 s and the operating point 0.4 s. A period spent its time points
as follows.

=================================  =======  ======
stretch of a period                ns       points
=================================  =======  ======
set edges, multiplexers, detector  0-3      349
selects moving at ld               4.5-6.5  48
reset edges after ref falls        10-15    342
no edge                            rest     65
=================================  =======  ======

A probe ran 11.9 ns, but the last tap of both lines has risen by 3.3 to 5.2 ns at tt, so a
fifth of its time points followed no edge.

2. Cause
========

- Every stretch of the run through the multiplexers ran at trtol=1, which the tap delays need,
  including the reset edges, which no figure reads. They only have to empty the lines before
  the next rise.
- The rejected time points are truncation rejections. Raising itl4 to 40 left every count
  unchanged.
- A probe's window was set for the slowest line at ss and -40 C, for every probe.

3. Fix
======

- The run through the multiplexers goes to trtol=7, the simulator's default, from 0.5 ns before
  ref falls until 1 ns before its next rise. Each switch stops the run at its time, sets the
  option and resumes in the same ngspice process. The set edges, the detector's decision and the
  selects moving at ld keep trtol=1. The reset edges then take 137 time points a period instead
  of 342, and on the five-period copy the measured periods' tap delays moved by under 0.005 ps.
  The last period moved by 0.34 ps, because its first time point now falls where every other
  period's does.
- A probe stops at the first time point after the fb line's last tap passes 0.75 of the supply.
  Where the ref line's last tap has not risen by then, the probe resumes until it has. A probe
  whose edge never arrives still runs its full window, and the missing edge fails the bench.
- Tried and not taken: device bypass (about a fifth less device time, but tap delays moved by
  up to 1.8 ps), and trtol=20 in the resets (a further 93 points a period, but tap delays moved by
  0.12 ps).

4. Measured after the fix
=========================

The same commands were run with ``-j 1`` (``signoff sim signoff/boxtick.toml dline --corner tt
--samples 0``, ``--corner ss --samples 2`` and ``--corner ff --samples 0``, in build/sim/s7-dline-tt,
s7-dline-ss-mm and s7-dline-ff) at a machine load of 9 to 11, higher than before.

==============  ==========  =========  ===============  =================  ==========  ===========
run             before min  after min  multiplexer run  its points         probes      probe s avg
                                       min, after       before / after     after       after
==============  ==========  =========  ===============  =================  ==========  ===========
tt              12.7        8.8        6.6              19,266 / 14,658    13          10.1
ss              11.2        7.2        5.7              18,152 / 13,523    13          7.3
ff              14.0        12.9       8.6              21,420 / 17,204    19          13.4
ss sample 1     10.4        6.0        5.3              18,089 / 13,540    4           10.1
ss sample 2     6.5         5.7        5.2              18,104 / 13,542    3           8.5
==============  ==========  =========  ===============  =================  ==========  ===========

Every probe, code and rest point is the same as before at every corner, so the element sigma, the
range and the fine-range figures are the same to the last digit. The residuals and spreads move by
as much as the tap delays through the multiplexers, which moved by 0.04 ps rms and 0.15 ps at most
at tt as the time points fell differently. The supply current reads 0.2 to 0.3 % higher in every
run, because the reset edges' current is now integrated over fewer time points.

=====================  ==========  ==========  ==========  ==========  ==========  ==========
figure                 tt before   tt after    ss before   ss after    ff before   ff after
=====================  ==========  ==========  ==========  ==========  ==========  ==========
span_ns                1.7463      1.7462      1.7475      1.7475      1.7495      1.7496
residual_ps            1.353       1.342       0.837       0.836       2.486       2.485
residual_ratio         0.632       0.626       0.547       0.546       1.026       1.026
trim_miss_600_ps       0           0           0           0           0           0
trim_miss_900_ps       0           0           0           0           0           0
fine_over_coarse_ps    2.528       2.528       1.594       1.594       2.876       2.876
fine_step_ps           0.672       0.672       0.484       0.484       0.758       0.758
extra_edges            0           0           0           0           0           0
mux_spread_ps          1.120       1.122       0.918       0.917       1.618       1.609
element_sigma_pct      1.032       1.032       0.912       0.912       1.645       1.645
supply_ua              735.2       736.5       739.6       741.7       746.4       748.4
=====================  ==========  ==========  ==========  ==========  ==========  ==========

The two mismatch samples at ss gave the following.

=====================  ==========  ==========  ==========  ==========
figure                 sample 1    sample 1    sample 2    sample 2
                       before      after       before      after
=====================  ==========  ==========  ==========  ==========
span_ns                1.7575      1.7575      1.7457      1.7457
residual_ps            2.368       2.366       2.438       2.433
extra_edges            0           0           0           0
mux_spread_ps          1.446       1.446       1.721       1.722
element_sigma_pct      1.456       1.456       1.058       1.058
supply_ua              729.1       731.0       740.7       742.8
=====================  ==========  ==========  ==========  ==========

5. Still open
=============

- The run through the multiplexers is still 24 reference periods, and the set edges with the
  selects moving at ld, all at trtol=1, now take two thirds of its time points. At a load of 10
  a mismatch sample takes 5.7 to 6.0 minutes, at its budget, and tt and ss fit theirs.
- ff stays over its 10 minutes (12.9). It probes 19 times, because the corner has no typical
  curve and its 600 MHz rest point moved three times. Its operating point needs source stepping,
  747 iterations and 2.0 s against 0.4 s at tt (the probe deck run once with ``op`` and
  ``rusage``, build/sim/s7-dline-scratch/ffop), which is about a sixth of an ff probe. A typical
  curve for ff would save a search probe, and a nodeset for the bias block the source stepping.
- The datasheet's supply at ss (739 uA) came from the run before the fix, and the bench now
  reads 742 uA there.
