=============================================
dline: bench two to three times its budget
=============================================

1. What was seen
================

The architecture's budget gives the delay-line bench 10 core-minutes a corner and 6 a mismatch
sample. Through ``signoff sim`` (``--corner tt --samples 0`` and ``--corner ss --samples 2``, one
run at a time, on a machine at a load of 7 to 9 on 8 cores) it took 27.3 minutes at tt, 23.8 at
ss, and 16.8 and 17.1 minutes for the two mismatch samples at ss (build/sim/h-dline-before-tt and
h-dline-before-ss-mm). The run at tt was spent as follows.

========================================  ====  =======
step                                      runs  minutes
========================================  ====  =======
600 MHz: range ends and search            7     3.7
run through the multiplexers              1     14.0
detector offset by bisection              5     3.7
900 MHz: search and rest point            4     1.8
coarse-step ends                          8     4.2
========================================  ====  =======

2. Cause
========

- The search placed each probe by linear interpolation in trim width between the probes it had.
  The unit delay bends with width (t0 + a w / (w + b), with b near 200 fine steps), so every probe
  landed on the same side of its target and the search took 5 or 6 runs where its cap was 6, and
  a line already at its code was probed again beside the other.
- The detector's offset was bisected in five runs, and no row reads it.
- A probe ran 14 ns after its edge. Its last 4 ns hold the reset edges that follow the fall of
  ref, 40 % of its time points, and no tap delay.
- A mismatch sample repeated the range ends and the whole search.
- A probe run started a new ngspice process, which reads the deck and expands the kit's devices
  (4 to 6 s of a probe's 25 to 30 s at tt).
- The sparse solver spent about a quarter of the transient factoring and solving.

3. Fix
======

- The search predicts each line's unit delay from a curve of the bent form, moved onto every probe
  of that line and linear in width between them, and keeps the next code inside the probes that
  bracket the target. The curve is the corner's typical one until the probes span a coarse
  setting, and is fitted to them after that. The search spends at most 4 runs and ends once both
  lines' predictions fall on probed codes. It took 2 or 3 runs a channel where the old one took 3
  to 6.
- A mismatch sample probes no range ends and starts from the codes that the corner's typical
  curve gives (the delay-line module keeps curves for ss and tt, fitted to the nominal probes
  within 0.3 ps). It still runs through the multiplexers once, at the codes it finds.
- The bench no longer bisects the detector's offset, and prints no offset_ps or resolve_ns. The
  loop's fits keep their own detector runs.
- A run that leaves one line at a probed code spends that line on a coarse-step end that the
  fine-range figures need.
- A probe stops 9.9 ns after its edge, before ref falls. At 300 ps an element (ss at -40 C) the
  edge leaves tap 22 after 7.2 ns.
- The bench's probes run in one ngspice process, which reads the deck once and alters the trim
  sources for each probe. Each trim bit now has its own source behind the same 1 kohm.
- The delay-line decks use KLU. On four periods of the run through the multiplexers at tt it cut
  the analysis from 111 s to 83 s with the same 16,036 iterations and the same waveforms, and on a
  probe at ss and at ff it found the operating point and gave the same tap delays within 1e-16 s.
  KLU stalled only on the loop's whole transistor deck.

The residual ratio's trim step was the difference between the two probed codes nearest the rest
code. Adjacent fine codes differ by 0.1 to 0.6 ps, so that step followed whichever codes the search
had probed: 4/19 and 4/20 of the fb line differ by 0.09 ps at tt, where the setting's mean step is
0.34 ps, which would have put the ratio at 2.4. The step is now the mean fine step of the fb line's
coarse setting at its rest code, (tau(c/31) - tau(c/0)) / 31, as the fine_step figure takes it. A
mismatch sample, which probes no coarse-step ends, prints neither the ratio nor the trim step, and
no row reads them there.

4. Measured after the fix
=========================

The same commands gave the times below (build/sim/h-dline-after-tt, h-dline-after-ff and
h-dline-ss-mm). The run through the multiplexers takes most of every run, and its time follows the
machine's load: 8.6 to 10.1 minutes at a load of 8 to 9, and 6.0 minutes for sample 2, which ran
while the load fell to 5.

==============  ==========  ==========  ================  ======================
run             before min  after min   probe runs after  multiplexer run, min
==============  ==========  ==========  ================  ======================
tt              27.3        12.7        13                9.6
ss              23.8        11.2        13                8.6
ff              26.0        14.0        19                10.1
ss sample 1     16.8        10.4        4                 9.3
ss sample 2     17.1        6.5         3                 6.0
==============  ==========  ==========  ================  ======================

The figures before and after are listed below. The residuals and spreads move by the codes that
the rest point and the run through the multiplexers fall on (tt now rests at trim_r 3/11 and
trim_f 4/19, where it stopped at 3/10 and 4/20 without repeating).

=====================  ==========  ==========  ==========  ==========  ===========  ===========
figure                 tt before   tt after    ss before   ss after    ss samples   ss samples
                                                                       before       after
=====================  ==========  ==========  ==========  ==========  ===========  ===========
span_ns                1.751       1.746       1.747       1.748       1.745-1.757  1.746-1.758
residual_ps            1.522       1.353       0.869       0.837       2.384-2.440  2.368-2.438
residual_ratio         0.662       0.632       0.567       0.547
trim_miss_600_ps       0           0           0           0
trim_miss_900_ps       0           0           0           0
fine_over_coarse_ps    2.544       2.528       1.593       1.594
fine_step_ps           0.673       0.672       0.483       0.484
extra_edges            0           0           0           0           0            0
mux_spread_ps          1.101       1.120       1.024       0.918       1.482-1.722  1.446-1.721
element_sigma_pct      1.002       1.032       0.910       0.912       1.058-1.445  1.058-1.456
=====================  ==========  ==========  ==========  ==========  ===========  ===========

At ff the bench gave the following (build/sim/h-dline-before-ff and h-dline-after-ff).

=====================  ==========  ==========
figure                 ff before   ff after
=====================  ==========  ==========
span_ns                1.752       1.750
residual_ps            2.700       2.486
residual_ratio         0.896       1.026
trim_miss_600_ps       0           0
trim_miss_900_ps       0           0
fine_over_coarse_ps    2.862       2.876
fine_step_ps           0.758       0.758
extra_edges            0           0
mux_spread_ps          1.615       1.618
element_sigma_pct      1.650       1.645
=====================  ==========  ==========

5. Still open
=============

- The run through the multiplexers is 24 reference periods of the whole block with both lines'
  set and reset edges in each, about 19,300 time points, and alone it exceeds a mismatch sample's
  6 minutes at a load of 9. The bench stays over its budget at every corner until that run costs
  less or the budget is set from it. Its resets now run at the default truncation tolerance, and
  its probes stop after the last tap (note "dline: resets at the tight tolerance, probes too
  long").
- residual_bound misses at ff: 2.486 ps of residual against a bound of 2.42 ps from the mean step
  of 0.382 ps over coarse 5 of the fb line. Before the fix the same row read 0.896 with 2.700 ps,
  because its step came from fb codes 5/13 and 5/17, 0.475 ps apart, across the carry into fine
  bit 4. The fine steps of that setting are 0.36 ps from 5/0 to 5/12, about 0.5 ps from 5/12 to
  5/17 and 0.34 ps from 5/17 to 5/29, so the row at ff turns on which step the bound takes.
- fine_trim_step and mux_match miss as before, and stay on the project's list of open rows.
