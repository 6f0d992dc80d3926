==============================================================
model: the fast TRACK run kept the filter of the earlier logic
==============================================================

1. What was seen
================

After the lean loop filter was merged, ``python3 -m pytest -q -x -p no:cacheprovider tests/`` stopped
at ``test_loop_filter_shifts_on_a_settled_balanced_window`` (the integral read 10002.0 after the
shift where 10003.0 was expected), and ``test_track_run_repeats_the_reference_loop_exactly`` failed
as well. ``test_lock_at_corner_gain`` in tests/test_rtl_loop.py was held as a listed miss.

2. Cause
========

TrackRun in boxtick/model_figures.py repeated the earlier LoopFilter. It kept the integral as a
float in word LSBs and passed K_P to the word through three registers. LoopFilter now computes in
the integral's units (2^-11 LSB) with every step a shift of K_P, and K_P reaches the word one ld
after the regulator sets it (``KP_DELAY``).

The shift test expected the integral to take the loaded mean plus MID's integral step (K_P/4) at
the shift. The filter now loads the mean alone and takes MID's steps from the next ld.

The behavioural testbench (tests/rtl/tb_loop_behavioural.sv) measured a shift's move of the word
from the integral one ld later, less the decision's sign times the new gear's proportional step less
its integral step. With the integral holding the loaded mean alone, the integral step is no longer
in it, so a move within 12 K_P could read up to 12.06 K_P.

3. Fix
======

TrackRun keeps the integral as an integer in 2^-11 LSB, takes TRACK's steps as kp16 x 128 and
kp16 x 2 (K_P and K_P/64, with kp16 in 1/16 LSB), rounds the word as LoopFilter does and passes K_P
through ``KP_DELAY`` registers.
The shift test now expects the mean at the shift, the word of that ld from ACQ's step and MID's
steps on the next ld. The testbench takes the sign times the new gear's proportional step alone, and
``test_lock_at_corner_gain`` is a plain test again. The unused ``PRODUCT_CYCLES`` of boxtick/model.py
was removed, since the FLL's schedule takes its own from boxtick/model_logic.py.

The whole suite, ``python3 -m pytest -q -p no:cacheprovider tests/``, then gave 539 passed and 3
listed misses (``test_every_window_after_track`` at the three gains) in 4 min 17 s.
