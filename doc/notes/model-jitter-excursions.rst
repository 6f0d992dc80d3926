=========================================================
model: the linear sum of sources understated the jitter
=========================================================

The jitter figure was first the root sum of the sources through the linearised loop. On the
development fits at tt that gave 8.8 ps on the integer channel and 6.7 ps on the fitted channel,
while the DCO's edges in the time-domain loop, with every source on at once and the same seed, read
12.5 and 8.8 ps from 10 kHz to 25 MHz. The bang-bang loop follows the DCO's flicker wander only at
the rate of its proportional step, and the slow excursions that result lie outside the linear model.

Fix: ``jitter_ps`` (and ``jitter_integer_ps``) now come from a 131,072-cycle time-domain run, whose
edge times are read against the channel's ideal edges, detrended and integrated from a Welch
spectrum. Over three seeds on the fitted channel that read 8.9 to 10.0 ps, against 8.7 to 13.7 ps
from 32,768 cycles. The linear loop still gives the split by source (``jitter_dco_ps`` and its
neighbours), and its root sum is printed as ``jitter_linear_ps``.
