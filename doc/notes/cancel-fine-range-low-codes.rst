=====================================================
cancel: fine range short of two coarse steps
=====================================================

With every trim bit in the starve diode (see cancel-trim-range), the fine range must still pass
each coarse step by 1 ps and the fine step must stay at or under 0.5 ps. Probe runs of the
delay-line bench (nominal, coarse-step ends around the codes in use) gave the fine range past
the next coarse step below.

======  ==========  ============  ============  ============  ============
corner  line        0 to 1 (ps)   1 to 2 (ps)   2 to 3 (ps)   3 to 4 (ps)
======  ==========  ============  ============  ============  ============
tt      fb          3.02          0.82          1.81          0.36
tt      ref         2.93          0.78          1.78
ss      fb          1.79                                      -0.02
ss      ref         1.65          0.31          1.01
======  ==========  ============  ============  ============  ============

The steps where bit 6 or bit 7 switches in (1 to 2, 3 to 4) are 1 to 1.5 ps longer than the
others, so the wide segments conduct more than their drawn share against the narrow ones. At
ss the fb line has a gap of 0.02 ps between coarse 3 and 4, which the LMS crosses only by a
coarse move. The fine step is also too large where the delay rises fastest with width: 0.68 ps
at tt coarse 0 (the fb setting for 900 MHz is coarse 1, 0.63 ps a step). The calibrated residual
is 1.4 to 1.7 ps at both channels at tt and ss all the same.

The fix, not yet run, is to draw segments 6 and 7 about 4 % and 6 % narrower (W/L 10.1 and
19.8) and to shorten the fine range at the low codes, for example with a larger base diode
and the coarse bits scaled to match, which costs some of the speed at code 0 that ss needs.
