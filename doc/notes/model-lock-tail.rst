==============================================
model: a few cold starts lock only after 30 us
==============================================

The model's lock time is the end of the first 32-cycle window from which the frequency error,
averaged over 32 divider cycles, stays within 100 ppm for the next 512 cycles. On the development
fits with the DCO noise at its design target, 144 cold starts a corner from reset trims (six
channels, DAC gain 0.8, 1.0 and 1.2, seeds 1 to 8) gave the following lock times.

======  ============  ==========  =========  =================================
corner  median (us)   90 % (us)   worst (us) slowest run
======  ============  ==========  =========  =================================
tt      22.8          24.8        31.3       15 + 59000, gain 1.0, seed 3
ss      23.3          26.0        36.0       16 + 19661, gain 1.2, seed 2
ff      22.6          24.2        26.2       16 + 19661, gain 1.2
======  ============  ==========  =========  =================================

Every run past 30 us that was traced (the tt run and eight at ss) had reached TRACK between 25.6 and
28.7 us. Its lock time is set by the last of a few 32-cycle windows in TRACK that read 101 to 105
ppm, because the DCO's own wander moves the feedback edge by up to 67 ps over 640 ns, which a 50 ppm
proportional step (1 ps a cycle) does not hold within 64 ps. The same 48 runs on 16 + 19661 and 15 +
59000 at ss put 7, 8 and 3 runs past 30 us at beta_P of 40, 50 and 60 ppm, so beta_P within the
bandwidth row does not remove the tail.

Fix: none in the model or the logic. The tail follows the DCO's low-frequency noise, so the row is
judged again on each corner's fitted noise estimate, and the figure printed is the slowest of all
144 runs rather than one seed's.
