====================================================
logic: TRACK started up to two K_P off its frequency
====================================================

The first loop filter loaded the integral's window mean at every shift, with K_I = K_P/8 in the
middle gear and GearMaxWindows = 4. In the behavioural loop (tests/rtl/tb_loop_behavioural.sv,
GearWindow = 16, 40 ps preset offset) a noiseless run entered TRACK 0.82 K_P above the DCO's
centre, and with the DCO's 2.2 ps wander the error reached 2.2 K_P. Five of 40 seeds missed TRACK
within 100 cycles, and five others ended with 15 to 35 ps rms over the last 32 cycles, because the
TRACK step of one K_P cannot hold such an error and its integral moves only K_P/128 a cycle.

The integral's mean leaves out the proportional path's share of the frequency, which at 4 K_P is
close to a whole K_P when the decisions in a window are unbalanced. The middle gear now loads TRACK
with the mean of the whole fine word, keeps K_I at a sixteenth of its step (K_P/4) so that its
integral settles within a window, and GearMaxWindows defaults to 2. The settle test still watches the
integral's mean, and ACQ still loads the integral's mean, because the 16 K_P step makes the word's
mean too coarse there.

After the change the noiseless run enters TRACK 0.12 K_P off. Over 500 seeds every run reaches TRACK
by cycle 82 and stays within 84 ppm, the median rms is 6.8 ps, 90 % of runs are under 15.3 ps and 4
runs exceed 30 ps (largest 32.7 ps). The remaining misses come from the wander itself, which moves
the frequency over a 16-cycle window by about 0.9 K_P.

The filter has changed since. Both shifts now load the whole word's mean, GearWindow is 32, a window
whose early density lies outside 50 +- 12.5 % is not settled, there is no forced shift after a number
of windows, and a gear's first window only sets the reference (logic: TRACK entered 3 K_P off after a
gear's first window).
