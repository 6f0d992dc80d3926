======================================================
dco: divider bench stuck in its operating point at ff
======================================================

With the second-cut DCO (tails and fine DAC fingers at L 1.25 um) the divider bench at ff
(`signoff sim signoff/boxtick.toml divider --corner ff -j 1 --out build/sim/s7-divider-ff`) ran
its first deck, the probe, for over 20 minutes and was stopped. The same bench at tt and ss ran
in about 9 minutes each with no miscount.

The bench took the project's common transient option, gminsteps=0, which goes to source stepping
at once. The probe deck, run alone with its output kept (build/sim/s7-diag-ff), showed "source
stepping failed" and then "Transient op started", a pseudo-transient search that did not end in
several minutes. Without the option the simulator tried dynamic gmin stepping, which failed, then
true gmin stepping, which converged, and the whole probe deck finished in about 2 minutes.

The divider bench now keeps the simulator's own operating-point search. The DCO's own benches
keep gminsteps=0, with which the dco bench at ff found its operating point in about a minute.

The bench then met divide_top at every corner, as listed in the following table. Each run took
9 to 12 minutes on a machine shared with other runs at a load of 10 to 11 on 8 cores, against a
budget of 5 core-minutes.

======  ==========  ==========  ==========  ==========  ==========
corner  DCO (MHz)   margin      miscounts   ld delay    div delay
                    (MHz)                   (periods)   (ps)
======  ==========  ==========  ==========  ==========  ==========
tt      1239.0      1362.9      0           4.308       147.2
ss      1019.8      1121.8      0           4.341       193.6
ff      1552.9      1708.1      0           4.303       111.9
======  ==========  ==========  ==========  ==========  ==========
