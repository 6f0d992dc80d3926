=====================================================
loop: the ss settling run started 12 ps off its preset
=====================================================

1. What failed
==============

In the CI run of the loop bench at ss the settling run's first difference was 52.16 ps against the
40 ps preset, past the bench's 8 ps check, so the bench stopped and signoff took no ss figure for
lock, lock_phase, lock_count, lock_sign or glitch. At tt and ff the same check passed with misses of
5.47 ps and 2.84 ps.

2. Cause
========

The reference's phase was computed from the fits alone: the div time of the rehearsal, the d_cosim
delay, the pin skew that the delay-line calibration measured, and the two lines' tap delays. From the
CI waveforms at ss (``build/signoff/boxtick/spec/loop/ss/settle/settle.raw``) the lines' delays at the
first decision were within 6.2 ps (fb) and 2.3 ps (ref) of the fits. The rest, 8.3 ps, was the fb
pin itself: the calibration drives fb from a kit buffer on an ideal ramp, while the settling deck
drives it from a dac_bridge through a kit buffer, and the bridged div edge lands on the deck's own
time step. Between cycles div to fb moved from 219.8 ps to 227.8 ps at ss, against 183 to 186 ps at
tt.

3. Fix
======

The settling run now aims before it runs. A short run of the same deck stops 4 ns after the first
decision, whose edges do not depend on the loop because the filter is held, and the reference is
moved by the first difference it measured less the preset. A source with a corner 10 ps after each
held div edge puts a time point on the bridged edge. The aim run takes about 0.5 minutes.

On the CI fits at ss (the settling run alone through ``signoff sim`` on a trial bench that calls
``benches/loop.py``'s settling run, run folder ``build/sim/lead-aim-ss``), the aim run read 51.15 ps
and moved the reference 11.15 ps, and the settling run then started at 39.85 ps (miss -0.15 ps). It
ended with lock_ppm 19.6, phase_ps 9.43 and agreement_settle_pct 13.7 over 61 cycles. The whole
loop bench was not run in this form at ss here.
