===================================================================
logic: regulator_noise reads its gain before K_P has settled
===================================================================

1. What was seen
================

On the lean logic the logic bench's case regulator_noise read a loop gain of 0.0622 with the DCO
noise 6 dB up, against at least 0.0674 (the target 0.0898 less 25 %). The logic before the lean
filter read 0.0747 on the same seed (logic-lean-filter.rst).

2. Cause
========

The probe reaches the word through one register in both versions of the filter (the step register
before, ``probe_q`` now), so the regulator's correlation with LFSR bits 3 and 4 is unchanged. The
bench's own check of the filter against LoopFilter found no mismatch in 188,947 ld cycles of the
case, TRACK's probe and K_P included.

The case stops at 18 regulator windows, while K_P is still rising, and reads the gain over the last
five. On twice the noise the five-window gain varies by about 0.02 from run to run, close to the
case's margin. The regulator was run in the model (TrackRun from lock, the case's plant at tt on
16 + 19661/65536, the landing figures, K_P starting at 142) on four to six seeds. The table below gives the results.

========  =========  ==========================  ===========================
noise     windows    K_P at the end (1/16 LSB)   gain over the last five
========  =========  ==========================  ===========================
nominal   18         120 to 142                  0.074 to 0.108
+6 dB     18         210 to 222                  0.040 to 0.076
nominal   48         118 to 149                  0.065 to 0.105
+6 dB     48         234 to 264                  0.084 to 0.113
========  =========  ==========================  ===========================

At 18 windows half of the six seeds on twice the noise read under 0.0674, and at 48 windows one of
the four nominal seeds did (0.065). The logic was also run
with the doubled run lengthened to 40 windows, in a scratch copy of the cocotb module outside the
bench (build/sim/s7-int-logic/long40). K_P rose from 145 to 214 by window 18, then moved between
196 and 220 for 20 windows and rose to 240 over the last four. The five-window gain read 0.0638
(rms time error 20.2 ps), and the nominal run read 0.0957 with K_P at 137.

3. Fix
======

None in the logic or the model, which agree ld by ld. The case's reading over five windows, taken
before K_P settles, is what fails. A longer doubled run alone does not pass it on this seed, so the
number of windows that the gain is read over must be revisited in the case. The case stays in the
bench as a failure. The whole logic bench was not run on the lean logic for this note, only the
case in the model and the lengthened copy.
