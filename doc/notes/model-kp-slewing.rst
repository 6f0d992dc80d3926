==================================================================
model: the K_P regulator pulls undithered channels into slewing
==================================================================

1. What was seen
================

The model was run on the model bench's fits at tt, ss and ff, with every DCO noise source lowered
by the least cut that meets the DCO's noise aim, L(1 MHz) of -99 dBc/Hz and 30 ppm rms of
frequency wander from 10 kHz to 1 MHz (cuts of 10.6, 7.2 and 16.7 dB). No run slipped. The
record is doc/runs/model_aim.txt, and the regulated bandwidths read as follows (16 + 0, 15 +
59000, 15 + 64 and 12 + 32768, seed 1).

======  ==========================  ==========  ===========  ===========  =========
corner  bandwidths (MHz)            spread (%)  peak (dB)    jitter (ps)  lock (us)
======  ==========================  ==========  ===========  ===========  =========
tt      0.55, 0.87, 0.85, 0.56      58          1.66         55.1         19.8
ss      0.58, 0.69, 0.67, 0.59      19          1.63         26.3         31.4
ff      0.51, 0.74, 0.88, 0.57      73          1.78         70.5         21.1
======  ==========================  ==========  ===========  ===========  =========

Every bandwidth lies within the specification's 0.4 to 1.2 MHz, every peaking under 2 dB, and
the spur reads -42.5 dBc at every corner. The four bandwidths are not within 15 % of each
other, the time-domain jitter is over 15 ps at every corner, and the slowest of 144 cold starts
at ss (31.4 us) is over 30 us.

2. Cause
========

The regulator's estimate is right. Over 65,536 cycles after convergence at tt its K_bb agreed
within 10 % on every channel with twice the density of fb_d - ref_d at the detector's offset,
read from the histogram (0.145 against 0.130 per ps on 16 + 0, 0.112 against 0.121 on 15 +
59000).

What it holds is the small-signal gain of the narrow core of the time error, and on channels
whose residue leaves no dither at the detector that core narrows with K_P. Lowering K_P then
does not lower the probe's count until the DCO's wander outruns the proportional step. The
regulator settles there, in slewing: on 16 + 0 at tt, at K_P 127/16 LSB, the time error in steady
state was 76 ps rms, 71 ps of it slower than 256 cycles, with runs of up to 717 equal decisions.
At twice the FLL's K_P (298) the same channel read 3.3 ps rms, 0.6 ps of it slow, and its longest
run was 31. The dithered channels slew less (15 + 59000, 14 ps rms at K_P 74), so the bandwidths
part. Half the wander (15 ppm) does not cure it: the four channels then read 0.60, 1.05, 1.31 and
0.63 MHz (119 %), with 25 and 27 ps of jitter on 16 + 0 and 12 + 32768.

3. Fix
======

The regulator must see slewing and answer it with a larger K_P. A window of REG_WINDOW cycles
that holds a run of SLEW_RUN or more equal decisions raises K_P by its step (K_P/32, at least 1,
within the same bounds) whatever its count or balance, and the other windows follow the probe as
before. The rule was tried in a copy of ``TrackRun.advance`` on the same fits, seed 1, at the
DCO's noise aim, with the figures' own runs (from lock at the converged K_P). The jitter below
is each channel's time-domain jitter.

======  ========  ==========================  ==========  ===========  ===========
corner  SLEW_RUN  bandwidths (MHz)            spread (%)  peak (dB)    jitter (ps)
======  ========  ==========================  ==========  ===========  ===========
tt      none      0.55, 0.87, 0.85, 0.56      58          1.17-1.66    19.9-61.2
tt      48        1.76, 1.78, 1.91, 1.49      28          0.72-0.83    5.1-5.7
tt      80        1.35, 1.29, 1.35, 1.31      4.3         0.88-0.90    6.4-7.2
tt      96        1.32, 1.28, 1.23, 1.23      7.3         0.89-0.93    7.7-9.1
tt      128       1.16, 1.08, 1.11, 1.16      7.4         0.96-1.01    10.4-13.1
tt      256       0.74, 0.89, 0.90, 0.70      29          1.15-1.38    21.5-45.5
ss      96        1.10, 1.11, 1.04, 0.99      12.5        1.02-1.10    10.6-11.6
ss      128       0.83, 0.84, 0.84, 0.87      4.5         1.21-1.24    13.9-15.3
ff      96        1.37, 1.28, 1.43, 1.23      16.0        0.86-0.94    8.9-9.6
ff      128       1.20, 1.19, 1.17, 1.15      4.3         0.96-0.98    13.1-17.1
======  ========  ==========================  ==========  ===========  ===========

With SLEW_RUN of 80 to 128 the four channels lie within 4.3 to 16 % of each other. At tt the
step that keeps the loop out of slewing puts them at 1.1 to 1.4 MHz, above the 0.5 to 1.0 MHz of
the design, and at 96 and below above the specification's 1.2 MHz. At tt and 128 the four
channels meet the bandwidth, peaking and jitter rows. At ss and 128 they lie within 4.5 % at
0.83 to 0.87 MHz, with 15.1 and 15.3 ps on the undithered channels. At ff no setting tried meets
every row: 96 puts the bandwidth at up to 1.43 MHz, and 128 puts the jitter of 16 + 0 at 17.1
ps. At 15 ppm and SLEW_RUN 96 the tt channels read 1.08, 1.07, 1.33 and 1.14 MHz (24 %) with 3.4
to 5.4 ps of jitter. There the probe governs, and 15 + 64 sits highest as it did without the
rule (1.31 MHz), so the probe's target does not give every dithered channel the same bandwidth
either.

These figures depend on how the runs start. With the record and the tones taken after
convergence, in place of from lock, SLEW_RUN 96 at tt read 1.13 to 1.20 MHz and 15.3 to 17.5 ps,
because a loop near slewing builds its excursions over many thousands of cycles.

The rule belongs in ``KpRegulator`` (boxtick/model_logic.py), in ``TrackRun`` of
boxtick/model_figures.py, which repeats it, and in rtl/kp_regulator.sv (a register of the last
decision, a saturating run counter and a slewing flag cleared with each window). It is not in
the model yet. With the DCO at its wander aim of 30 ppm the rule brings the channels together
but leaves no setting that meets every row at ff, so the aim must come down (15 ppm left 3.4 to
5.4 ps at tt) or the detector must see a dither on every channel.
