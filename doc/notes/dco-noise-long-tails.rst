===============================================
dco: 2 um tails slowed the fine code to 19 ns
===============================================

Tails of 216 x 2 um with the ring doubled and ring nfets of 16 x 0.45 um gave the best estimate
of the trials, L(1 MHz) = -98.3 dBc/Hz at 861 MHz (dcoq trial bench at tt, run folder
build/sim/dcop-v6-tt, command `signoff sim build/dcop/v6/trial.toml dcoq --corner tt --out
build/sim/dcop-v6-tt`). The long tails conduct more for their W/L than the 2 um vn diode, so the
ring ran lightly starved and its fine range in band 0 fell to 4.7 %.

Halving the main share to win the range back (build/sim/dcop-v9-tt, same command with v9) gave
8.9 % at tt, but the three tails put about 11 pF of gate on vn. The fine code's settling in the
bench's four-step run then took 18.8 to 19.9 ns of the 20 ns slot at tt, with overshoots of 11 to
43 % of the step, against 8.7 ns before. f(band 63, fine 0) also rose to 572.6 MHz at ff, too
close to the 580 MHz aim.

The tails are kept at L = 1 um. The ring is lightly starved through a short, wide vn mirror pfet
(XMFM) instead, and the fine code then settles in 10.30 ns at tt (doc/notes/dco-phase-noise.rst).
