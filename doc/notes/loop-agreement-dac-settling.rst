===========================================================
loop: the model's DCO took a new code at once, the DAC does not
===========================================================

1. What failed
==============

In the CI run of the loop bench (clean clone at a7f5838) the agreement row read 19.0 % at tt, 35.1 % at
ss and 32.4 % at ff against at most 20 %. The transistor run and the model gave the same fine codes
cycle by cycle, within one code of dither, so the logic and the detector agree and the plant differs.

2. Cause
========

The fine DAC settles to a new code with a time constant of a few nanoseconds, which the model did
not hold. A first-order fit to the edge count of the fits' dense run (three codes 24 apart around the
channel, 41 ns each, run folders ``build/signoff/boxtick/spec/loop/<corner>/fits/fine/dense`` of that
CI run) gives the following time constants, with a misfit of 0.0005 cycles rms.

======  ==============  =====================================================
corner  time constant   settled frequency less the window reading (ppm)
======  ==============  =====================================================
tt      2.99 ns         +47 at the channel's code
ss      9.36 ns         +182 at the channel's code
ff      2.94 ns         +5 at the channel's code
======  ==============  =====================================================

At ss the old table also read the channel's code before it had settled, 182 ppm low.

A second effect is not a model matter. A 600 ns run of bias, DCO and mmd at tt from the operating
point (band 21, one fine code, filter shorted or released alike) drifts from -756 ppm at 20 ns to its
final frequency only after about 500 ns, while every bias and filter node stays within 0.1 mV. The
floating bottom plates of the band bank's off units charge through their switches' junctions
(doc/notes/dco-band-cap-drift.rst). The fits and the transistor run both sit inside that drift, at
different times, so the transistor DCO ran 275 (tt), 674 (ss) and 320 ppm (ff) above the fitted table
at the codes it was given, read between ld edges.

3. Fix
======

The fits now read the DAC's settling from the dense run as the delay of a step that loses the same
phase: the previous window's edge-count line, carried on past the code change, leads the new window's
line by the lost phase, and that lead over the rate step is the delay (``boxtick.fits.fine_settling``,
key ``fine_settle_s``). The model and the settling run's behavioural DCO move to a new code's rate that
long after ld, which leaves the phase where the settling leaves it once it has run out. A DAC that
overshoots gains phase, and that is held as no delay.

On the CI run's dense windows this reads 3.23, 6.27 and 3.18 ns at tt, ss and ff for that DCO. A
first-order fit with settled frequencies, tried first, gave 2.99, 9.36 and 2.94 ns, but it failed on
the wider ring that followed, whose DAC overshoots and then settles over some 30 ns: at ss its three
settled frequencies came out out of order, and the model bench stopped on a falling table. The
delay method reads 1.17 ns at tt and no delay at ss on that ring (CI run at 161d4ec, model bench's
dense windows).

Replayed on the CI run's fits and transistor waveforms (first DCO), the model gave the following
agreement with the first-order fit (the model's step response against the transistor run's, same
preset and K_P).

========================================  =====  =====  =====
model                                     tt     ss     ff
========================================  =====  =====  =====
as in CI                                  19.0   35.1   32.4
settled table and DAC time constant       17.5   22.0   36.9
========================================  =====  =====  =====

The settle mends ss and not ff. With the window-read table, delays of 3.5, 7 and 3 ns and each
run's measured offset added to the model's DCO as a constant, the replay read 26.7, 26.7 and 11.5 %,
so a constant offset does not account for the rest either: the offset drifts through the run. The
drift is a DCO matter (doc/notes/dco-band-cap-drift.rst), and the row is judged again on the next
full run.
