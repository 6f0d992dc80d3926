=====================================================
dco: bench over its 6 core-minutes a corner
=====================================================

1. What was seen
================

The dco bench has a budget of 6 core-minutes a run, and it runs at tt, ss and ff and at ss and
-40 C. Through ``signoff sim signoff/boxtick.toml dco --corner tt -j 1`` (the run at tt and the
one at tt and -40 C, on a machine shared with other runs at a load of 7 to 8 on 8 cores) the
committed bench took 23.3 minutes and 20.1 core-minutes, 15.1 minutes of them in the run at tt.

2. Cause
========

Every deck that measured the supply currents held ``.meas`` cards beside a ``.control`` block
with ``run``. In ``ngspice -b`` such a deck simulates its transient twice, once for the block and
once more for the cards. The probe, the eight band decks, the fine-step deck and the noise
estimate's period probe all did so. The band sweep also ran as eight decks, each with its own
start-up, operating point and 30 ns of settling after its fine change.

The run at tt was spent as follows (time points of the saved waves, twice where the transient
ran twice). The seconds are wall time on the shared machine, at a load of 7 to 8 before and 5 to
7 after, and vary with it by up to a factor of 2.

=================================  ===============  ========  ==============  ========
deck                               points before    s         points after    s
=================================  ===============  ========  ==============  ========
probe of the four corner codes     2 x 4,402        66        1,865           13
band sweep                         2 x 23,904       484       16,076          108
fine step                          2 x 4,279        96        4,267           32
fine settling                      4,116            58        4,102           35
noise: period probe                2 x 2,592        42        845             7
noise: kick run                    12,271           131       12,272          89
noise: frozen bias points          .noise           25        .noise          13
=================================  ===============  ========  ==============  ========

3. Fix
======

- Every deck measures inside its control block (``meas tran`` after ``run``), so each transient
  runs once, and a failed supply measure stops the bench.
- The band sweep is one deck: every band at fine 0 from band 0 to 63, then at fine max back to
  band 0, so that it holds one fine change. It takes 16 time steps a cycle at the top of the
  envelope, where each group deck took 25 at the top of its own group.
- A band change that flips one or two bits waits 1 ns before its window, and one of three bits
  or more still waits 2.5 ns. At 50 steps a cycle the former were within 160 ppm of their final
  frequency after 1 ns, while band 32 (six bits) read 0.3 % fast and three to five bits up to
  0.1 %.
- Frequencies are read on the ring node n1. Its edges span several time steps, so their
  crossings interpolate well at 16 steps a cycle. The output's edge is shorter than one step,
  and in a test deck at 12 steps a cycle its single periods scattered by 0.2 % rms against
  0.07 % on n1.
- The probe takes 10 steps a cycle at 2 GHz (about 15 at the top code), because it only sets
  the envelope, whose margin is 6 %. The loop's fits call the probe with its default of 50.
- The noise estimate's period probe steps from its band's envelope in place of a fixed 2 GHz.

The band sweep was checked at tt against the same deck at 50 steps a cycle with 4-cycle windows
and 2.5 ns after every change. The bench now reads the top code 0.57 % low and all codes 0.17 %
low on average, with 0.11 % rms between codes. The committed bench read them 0.12 % low on
average with 0.10 % rms between codes and its top code within 0.01 %.

The following table compares the figures at tt.

=====================  ==============  =========  =========
figure                 50 steps, ref   committed  now
=====================  ==============  =========  =========
fmin_mhz               386.86          386.25     386.67
fmax_mhz               1288.5          1288.5     1281.1
overlap_pct            83.91           84.03      83.49
fine_range_pct         15.54           15.62      15.25
band_step_max_pct      2.609           2.670      2.639
preset_band            19              19         19
=====================  ==============  =========  =========

The fine step deck is unchanged, and fine_step_ppm read 132.2 as before. The settling deck steps
from the probe's envelope, whose top moved by a few tenths of a percent, and fine_settle_ns moved
from 10.3 to 10.9 and fine_overshoot_pct from 3.6 to 2.9. Both are read from single periods
of the trace, so a small change of the time step moves them. At tt and -40 C the range_high_cold figure read 1298.7 MHz against 1299.8.

Run side by side at tt, with the run at tt and -40 C that comes with it, the committed bench took
21.5 core-minutes and the bench after the fix 11.2, about 5.6 a run. At ss it took 10.9 core-minutes and at ff 11.0 for
both runs. The points fell from about 87,000 to 39,000 a run, and the kick run of the noise
estimate is now 31 % of them.

4. Noise estimate
=================

The noise figures moved by up to 0.9 dB (l_1m_dbc -95.27 dBc/Hz committed, -95.81 now at tt)
although neither the ring nor the estimate changed. The sweep now picks fine code 522 where it
picked 512 for 800 MHz, which shortens the planned period by 0.07 %, and the period probe's new
step lengthens it by 0.05 %. Either one moves the last of the 24 kicks by about a tenth of a
cycle. With the committed code 512 and the new period probe alone, l_1m_dbc read -96.15 dBc/Hz
and its ring part -99.15 against -97.70. The impulse sensitivity has 8 kicks a node, so the
estimate scatters by about 1 dB with the kicks' phases. More kicks a node would steady it at the
cost of a longer kick run, which already holds 31 % of the bench's time points.
