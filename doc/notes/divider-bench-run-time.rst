==============================================
divider: bench over its 5 core-minutes a run
==============================================

1. What was seen
================

The divider bench has a budget of 5 core-minutes a run at each of tt, ss and ff. Through
``signoff sim signoff/boxtick.toml divider --corner tt -j 1`` on a machine shared with other runs
(a load of 5 to 9 on 8 cores) the committed bench took 8.9 to 10.3 core-minutes at tt.

2. Cause
========

The probe run stepped for a 3 GHz ceiling, 116 steps a cycle of the DCO's 1.29 GHz at tt, but it
held only 7 % of the time points. The counting runs took 50 steps a DCO period, and a time point
with the DCO on transistors costs two to four times one of the margin runs, which hold only the
DCO's output pair. The following table gives a run at tt of the committed bench and of the bench
after the fix, both at the same time on the shared machine.

==========  ==============  ====  ==============  ====
run         points before   s     points after    s
==========  ==============  ====  ==============  ====
probe       2,708           38    747             18
count12     5,238           79    3,411           68
count19     7,442           162   4,835           119
margin12    6,584           48    4,742           27
margin19    9,317           66    6,655           44
step        5,871           140   3,822           123
==========  ==============  ====  ==============  ====

3. Fix
======

- The probe first runs to 6 ns at 33 ps steps and measures the period between the third and
  fifth input edges, then reruns from zero at 30 steps of that period. The count runs step from
  the probe's measured period as before. Their edges at the release of rst then differ from the
  probe's by a few ps, so every run now checks that rst crosses mid-supply at least 100 ps
  (its ramp) from an input edge.
- Every run takes 30 steps a DCO period in place of 50. On count12 and margin19 at tt every div
  delay stayed within 1 ps and every ld delay within 0.004 periods, the counts were the same,
  and fin_mhz read 0.1 % lower.
- Device bypass, which skips the DCO's static DAC and decoder between time points, saved 21 % of
  the core-seconds of count12 at tt and moved its delays by under 0.5 ps. At ff and -40 C it made
  source stepping fail on the operating point, and the probe had not ended after 10 minutes in
  ngspice's transient operating point, where its coarse run without bypass took 17 s. Bypass is
  therefore left off.

The following table compares the figures at tt.

==================  =========  =====
figure              committed  now
==================  =========  =====
fin_mhz             1291.9     1290.4
margin_mhz          1421.0     1419.4
first_div_edge      2          2
johnson_states      188        188
miscounts           0          0
ld_delay_periods    4.321      4.321
div_delay_ps        147.0      147.4
mod_cycle           1          1
==================  =========  =====

4. Status
=========

Run side by side at tt, the committed bench took 8.9 core-minutes and the bench after the fix
6.7. At ff it took 8.6 core-minutes and at ss 5.8. The bench stays over its budget on the shared
machine, and most of its time is in the three runs with the DCO on transistors. Fewer steps a
period or fewer counted cycles would change what the bench checks, so neither is taken here.
