===============================================
dco: ISF mean misses the DC injection by 92 %
===============================================

The phase-noise estimate takes each kick against an unkicked twin run (the same deck without the
kicks), starts the kicks 40 cycles after the operating point, and checks the ISF's mean against a
DC current of +1 and -1 uA into each ring node in the twin. On the second cut at tt (band 16, fine
569, `signoff sim build/d2/trial.toml c_noise --corner tt --out build/sim/d2-noise-tt`) the guard
stopped the estimate: the mean of the twelve kicks on n1 predicted 4.7 ppm a uA, and the injection
moved the frequency by 57.8 ppm a uA.

The ring's ISF is two large lobes of opposite sign at each edge, and its mean is a small
remainder of them, about 0.06 ps for a 1 fC kick against lobes near 1 ps. The twin, however, had
no source at the kick times, so the simulator placed its time points differently from the kicked
run, and the edges' interpolation error (about 0.3 ps at 50 steps a cycle) entered every kick's
delay. The twin now carries the same kick sources at zero height, so that both runs share their
time points up to each kick. The kicks also step evenly through the cycle, 24 on each node, each
1/24 of a cycle later than the one before (5 + 1/72 cycles between kicks).

At tt (band 15, fine 469, 866 MHz, `signoff sim build/d2/trial.toml c_noise --corner tt -j 1
--out build/sim/s7-noise-tt`) the guard then held at every node, as listed in the following table
(ppm of frequency a uA).

=====  ===========  ============  ======
node   ISF mean     DC injection  miss
=====  ===========  ============  ======
n1     59.8         50.1          19.5 %
n2     90.2         76.2          18.3 %
n3     99.8         95.7          4.3 %
=====  ===========  ============  ======

The kicks read the mean high at every node, and n1 sat just inside the 20 % guard. At ss the
same plan missed by 79 % at n1 (21.4 against 104.2 ppm a uA, run folder build/sim/s7-noise-ss
before the rerun): the period that placed the kicks came from a short probe with the filter
shorted, 0.07 % off the kick deck's own, so each node's kicks stepped by 0.031 of a cycle where
0.042 was planned, and the phases from 0.69 to 0.96 of the cycle held no kick. The kicks are now
placed from the period of the kick deck's own start (the same deck without kicks, run for
SETTLE_CYCLES and 24 more cycles). At ss (band 9, 822 MHz, `signoff sim build/d2/trial.toml
c_noise --corner ss -j 1 --out build/sim/s7-noise-ss`) the guard then held well, as listed in the
following table (ppm of frequency a uA).

=====  ===========  ============  ======
node   ISF mean     DC injection  miss
=====  ===========  ============  ======
n1     99.7         104.7         4.7 %
n2     75.7         72.4          4.6 %
n3     66.7         68.2          2.2 %
=====  ===========  ============  ======

The kick run and the twin took about 6 minutes each at tt, and the whole estimate 14.5 minutes
at ss. The run at tt above was made before the kicks were placed from the deck's own period.
