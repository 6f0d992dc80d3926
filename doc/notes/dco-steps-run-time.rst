==================================================
dco_steps: a sample at ff takes 2 core-minutes
==================================================

1. What was seen
================

The dco_steps bench has a budget of 0.7 core-minutes a sample over 30 samples (10 at each of tt,
ss and ff). Through ``signoff sim signoff/boxtick.toml dco_steps --samples 2 -j 1`` on a machine
shared with other runs, two samples took 1.3 core-minutes at tt (0.65 a sample), 0.37 at ss
(0.18 a sample) and 4.1 at ff (2.0 a sample). Ten samples at each corner thus take about 28
core-minutes against 21.

2. Cause
========

The bench is one DC sweep of 128 fine codes. At ff and -40 C plain Newton fails at 125 of the
128 points, and each of those points falls back to dynamic gmin stepping (41 of them to true gmin
stepping as well), at about 1.2 s a point. At tt 50 points fall back. Newton fails to converge
again even where nothing changes between two points: a sweep of an unconnected source over six
points at the first code fell back at every point.

The following changes were tried on one ff sample, and none is used. The runs marked as stopped
were ended after their first minutes, against 68 fallbacks in the first 90 s of the sweep as it
stands.

======================================  =================================================
change                                  result
======================================  =================================================
abstol 1e-12 in place of 1e-15          125 fallbacks, 2.5 core-minutes
itl2 = 15                               125 fallbacks, 2.7 core-minutes, the same steps
itl2 = 300                              62 fallbacks in 220 s, stopped
reltol 1e-4, vntol 1e-7, abstol 1e-13   27 fallbacks in 60 s, stopped
ring node n1 held at ground             43 fallbacks in 45 s, stopped
bias cell replaced by its voltages      34 fallbacks in 45 s, stopped
bits ramped in 4 sub-steps a code       112 fallbacks in 60 s, stopped
rshunt = 1e12                           24 fallbacks in 40 s, stopped
rshunt = 1e9                            none on the six-point sweep at one code, 125 on the
                                        full sweep; vn moved by 125 uV and the steps by up
                                        to 0.39 lsb
======================================  =================================================

3. Status
=========

Open. The bench is unchanged and about three times its budget at ff. Only a shunt of 1 nS on
every node stopped the fallbacks, and only where the code did not change, while it moved the
result, so the cause lies in the DCO's schematic and is not found yet.
