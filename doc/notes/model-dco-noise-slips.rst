======================================================
model: the fitted DCO noise makes the loop slip cycles
======================================================

The first fits with the DCO noise estimate (tt, fitted channel 15 + 59000/65536 at 795 MHz) give L(1
MHz) = -88.9 dBc/Hz, 9 dB above the architecture's design target of -98 dBc/Hz, with a 1/f^3 slope
up to about 1 MHz and -26.1 dBc/Hz at 10 kHz. The starve mirrors (-90.1 dBc/Hz at 1 MHz) and the
ring devices (-95.8 dBc/Hz) lead. The edge wander synthesised from it is 5.0 ps rms a reference
cycle. A 50 ppm proportional step moves the edge by 1 ps a cycle and its integral by 0.4 ppm a
cycle, so the loop in TRACK cannot follow. The time error at the detector reached 5.9 ns rms at 50
ppm and the detector missed reference edges within 8,192 cycles, so ``figures`` stops with an error,
and no cold start with the noise on locked.

In the same runs the loop held 8,192 cycles without a missed edge on both the integer and the fitted
channel only from a beta_P of 300 ppm. There the linearised loop gives 1.70 and 2.46 MHz and 19.9
and 17.8 ps, and at 400 ppm 2.11 and 1.99 MHz and 19.2 and 21.5 ps, against the specification's 1.2
MHz and 15 ps. No beta_P meets the bandwidth and jitter rows with this DCO.

Fix: in the DCO, not in the loop. Its noise must come down to the design target (the filtered starve
bias and mirrors with L of at least 1 um, as the architecture sets out), and the model is run again
on the new estimate. beta_P stays at 50 ppm until then.
