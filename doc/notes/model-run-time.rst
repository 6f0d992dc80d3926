=====================================================
model: the model's part of its bench over 5 minutes
=====================================================

1. What was seen
================

The model bench has a budget of 10 core-minutes a corner, 5 for the lean fits and 5 for the
model. In the CI rehearsal at bcbf369 it stopped at its time limit inside the model at every
corner, and a run of the model at ff on a lighter load took 15.2 minutes and voided every row
with 153 slipping runs.

``signoff sim signoff/boxtick.toml model --corner tt --out build/sim/s7-model-tt`` wrote fits
identical to the rehearsal's at tt (all but the minutes), and its model part took 4.5 minutes
on a core shared with other processes. On the same fits, run alone in Python, the model took
the CPU minutes below. The aim column is the same fits with every DCO noise source lowered by the
least cut that meets L(1 MHz) of -99 dBc/Hz and 30 ppm rms of wander from 10 kHz to 1 MHz (10.6
dB at tt), where no run slips.

=========================  =======  ===============================  ==========  ==========
part                       runs     cycles a run                     fitted      aim
=========================  =======  ===============================  ==========  ==========
K_P regulator converges    12       262,144                          104.7 s     121.4 s
record in TRACK            12       9,216                            not run     3.9 s
jitter transfer tones      48       33,792                           not run     67.9 s
output jitter              2        132,096                          not run     8.4 s
cold starts                144      4,920 to 5,944                   33.7 s      37.6 s
whole model                                                          2.31 min    4.01 min
=========================  =======  ===============================  ==========  ==========

2. Cause
========

Every cycle of the loop ran through ``Plant.cycle`` and ``Logic.step`` at 21 to 50 us a cycle,
about 5.9 million cycles a corner. A run that slipped ran on to its end: on the fitted noise
every converging run slips within 5,959 to 82,518 cycles and still ran all 262,144. The record
run and the output jitter run of a channel were the same run from the same seed, one longer
than the other. At ff the same plant ran at 34 us a cycle on the fits of tests/cases/sweep/, and
the rehearsal's machine was loaded; the rest of its 15.2 minutes was not traced.

3. Fix
======

- TRACK's runs (``TrackRun`` in boxtick/model_figures.py) repeat the arithmetic of
  ``Plant.cycle`` and ``Logic.step`` in one loop of local variables, with the modulator's selects
  and carries, which no decision moves, tabled ahead in numpy. A test holds it against
  ``run_loop`` bit for bit over three regulator windows with every noise draw on, so every
  figure of a run that does not slip is unchanged.
- A regulated run stops at its first slip and is named on stderr with its cycle. Its rows are
  void in any case (R26).
- The output jitter's run continues the channel's record run, which is the same run from the
  same seed, in place of a second run from lock.
- ``Plant.cycle`` keeps its arithmetic and results exactly, but tables each line's delays by
  trim and inlines the reference edge and the detector, which takes about a quarter off a cold
  start.
- The model prints its CPU minutes (``model_track_cpu_minutes``, ``model_cold_cpu_minutes``).

Forking each tone of the jitter transfer from the converged run, and recording after
convergence in place of from lock, was tried first and taken out again. It saved little, and at
the noise aim it moved the figures beyond two seeds' spread (16 + 0 at 0.41 MHz against 0.55 on
both seeds before, 107 ps of jitter against 35 and 55), because a loop that slews builds its
excursions over many thousands of cycles and a run from lock starts without them. The
figures' runs from lock may therefore read low in such a loop.

4. Result
=========

Run alone in Python on the tt fits, the model now takes the CPU minutes below. At the noise aim
it printed every figure exactly as before on seeds 1 and 2, where the model before took 4.01
and 3.42 minutes.

=========================  ==========  ============
part                       fitted      aim
=========================  ==========  ============
TRACK runs                 0.05 min    0.72-0.95
cold starts                0.58 min    0.49-0.59
whole model                0.63 min    1.21-1.54
=========================  ==========  ============

The bench at ff (``signoff sim signoff/boxtick.toml model --corner ff --out
build/sim/s7-model-ff``), run with the stop at the first slip and the fast TRACK loop but before
the change to ``Plant.cycle``, spent 2.5 minutes in the model on a core shared with three other
processes, against 15.2 in the rehearsal. Every regulated run there slipped within 1,560 to 2,949
cycles, and 143 of the 144 cold starts slipped. The cold starts now set the model's time: 144 runs
of about 5,000 cycles through the start-up sequence and the sign-LMS, which ``TrackRun`` does not
cover.