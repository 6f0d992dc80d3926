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

After the wider ring
====================

The wider ring brought the estimate to -95.3 dBc/Hz at tt (838 MHz), -93.2 at ss and -94.6 at ff
(doc/notes/dco-phase-noise.rst). The model bench of the CI run at 161d4ec still stopped at tt:
channel 16 + 0 missed 4 reference edges in 8,192 cycles of TRACK (rms time error 4.6 ns, K_P 183/16
LSB). On the same fits (``build/signoff/boxtick/spec/model/tt/fits/fits.json`` of that run),
``boxtick.model_figures.run_loop`` over 8,192 cycles after 1,024 gave the following, seed 1.

=======  ==============  ===============  ==================
beta_P   channel         missed edges     rms time error
=======  ==============  ===============  ==================
50       16 + 0          4                5,204 ps
50       15 + 59000      37               5,364 ps
75       15 + 59000      0                166 ps
100      15 + 59000      0                47.5 ps
150      16 + 0          0                244 ps
150      15 + 59000      0                11.1 ps
=======  ==============  ===============  ==================

The integer channel, which has no residue to dither the detector, still wanders at 150 ppm, where
the bandwidth would already pass the 1.2 MHz limit. The flicker FM left below 1 MHz moves the
frequency faster than the integral (K_P/128 a cycle) follows, so the DCO's flicker must come down
further, or the integral path must be made faster and its peaking shown within 2 dB.
