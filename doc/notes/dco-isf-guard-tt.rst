===============================================
dco: ISF mean misses the DC injection by 92 %
===============================================

The phase-noise estimate now takes each kick against an unkicked twin run (the same deck without
the kicks), starts the kicks 40 cycles after the operating point, and checks the ISF's mean
against a DC current of +1 and -1 uA into each ring node in the twin. On the second cut at tt
(band 16, fine 569, `signoff sim build/d2/trial.toml c_noise --corner tt --out
build/sim/d2-noise-tt`) the guard stopped the estimate: the mean of the twelve kicks on n1
predicts 4.7 ppm a uA, and the injection moved the frequency by 57.8 ppm a uA. The injection
agrees with the +51 ppm a uA that the first cut gave, so the kicks are the short side.

The ring's ISF is two large lobes of opposite sign at each edge, and its mean is a small
remainder of them, which twelve samples at spread phases and linear interpolation cannot
resolve. No noise figure of the second cut is given until the kicks resolve the mean (more kicks
near the edges, or kicks at fixed phases a twentieth of a cycle apart).
