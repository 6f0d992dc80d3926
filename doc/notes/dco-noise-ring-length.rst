================================================
dco: 0.6 um ring nfets cut the top of the range
================================================

Ring nfets of 21.3 x 0.6 um (the W/L of 16 x 0.45 um) with the ring doubled gave f(band 0, fine
1023) = 957.0 MHz at tt in the four-code probe (dcoq trial bench, run folder build/sim/dcop-v7-tt,
command `signoff sim build/dcop/v7/trial.toml dcoq --corner tt --out build/sim/dcop-v7-tt`),
against 1290 MHz with 0.45 um. At ss and -40 C the DCO runs about 0.8 times as fast as at tt, so
this would miss the 930 MHz aim there. The estimate, L(1 MHz) = -93.1 dBc/Hz at 837 MHz, was no
better than with 0.45 um.

The ring nfets stay at L = 0.45 um and gain their margin from width.
