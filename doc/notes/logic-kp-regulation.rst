==========================================================================
logic: twice the DCO noise holds the probe's gain, not the Gaussian one
==========================================================================

1. Cases
========

The logic bench runs three cases on the regulator and the trim curve of boxtick_top, each on the
plant of the landing's figures at tt on 16 + 19661/65536, in its own group. They are listed below.

==================  =========================================================================
case                passes when
==================  =========================================================================
regulator_noise     with the DCO noise 6 dB up, K_P settles at least 1.3 times higher than on
                    the nominal noise, below four times the FLL's K_P, and on both runs the
                    decisions' correlation with the probe over the last five windows gives a
                    loop gain within 25 % of the target (0.0898)
regulator_slip      the DCO held 2 % off its channel for two windows slips the loop, K_P holds
                    through those windows, and three windows after the release it lies within
                    10 % of its value before
trim_curve          the trims preset before ALIGN are the CURVE point of the applied NINT, and
                    the rise of lock copies the loop's trims into that point alone
==================  =========================================================================

2. What was seen
================

The three cases passed (run_bench.py with each group's filter, one group at a time). The figures of
regulator_noise are given below, K_P in 1/16 LSB of the fine word, the loop gain from the probe's
correlation over the last five windows, and beside it the gain that the rms time difference would
give a Gaussian time error.

=========  ======================  =========  ==============  ==============  =========
noise      K_P by window           loop gain  rms time error  Gaussian gain   windows
=========  ======================  =========  ==============  ==============  =========
nominal    145, 149, 145 to 141    0.101      8.35 ps         0.093           6
+6 dB      145 rising to 214-220   0.075      20.6 ps         0.057           18
=========  ======================  =========  ==============  ==============  =========

K_P rose by 1.52 times on twice the noise's rms, and the probe's loop gain stayed within 17 % of the
target. On nominal noise the two gains agree within 8 %, but on twice the noise the Gaussian one is
24 % under the probe's. In regulator_slip the loop missed or doubled 281 reference edges while the
DCO was held, every window in that time was unbalanced, and K_P stayed at 145 through the slip and
the three windows after it. The regulator group took 235 s, the longest of the bench's groups.

3. Cause
========

The probe measures the detector's gain for a step of one proportional step, about 1 ps. With
twice the noise the time error at the detector leaves its Gaussian shape. At the regulator's K_P of
214 it is 20.6 ps rms, where a Gaussian error with the probe's gain would be 15.7 ps.
The slow part of the noise drives excursions that the proportional step follows only at its slew
rate, and these widen the rms without lowering the gain near lock. The model shows the same split
on the development fits (model-kp-regulation.rst), where it sets the jitter transfer's bandwidth
between the two.

4. Fix
======

None in the logic, which holds what the architecture asks of it: K_P times the detector's gain
as the probe measures it. The bench judges that gain and prints the Gaussian one beside it.
