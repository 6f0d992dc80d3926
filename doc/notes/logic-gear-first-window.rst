==========================================================
logic: TRACK entered 3 K_P off after a gear's first window
==========================================================

With GearWindow = 32, both shifts loading the whole word's window mean and unbalanced windows
refused, the behavioural loop (tests/rtl/tb_loop_behavioural.sv, 40 ps preset offset, DCO wander
2.2 ps a reference cycle, seeds 1 to 50, 1,000 cycles past TRACK) reached TRACK in every run. At
176.1 ppm a code, seed 15 entered TRACK 2.94 K_P above the lock word and ran 250 cycles of equal
decisions to a largest time difference of 214.0 ps. The largest excursions at 111.4 and 263.5 ppm a
code were 82.4 and 80.5 ps.

ACQ loaded the integral 3.1 K_P above lock, because a 16 K_P step leaves the word's mean coarse over
32 cycles. The first MID window compared the integral's mean with that loaded value. A balanced window
moves the integral by at most 2 K_P at K_I = K_P/4, so it passed the settle test while the loop was
still slewing, and the word's mean over a window whose phase moved by 30 ps carried the error into
TRACK.

A gear's first window now only sets the reference, and the settle test starts with the second. Over
the same 150 runs TRACK was reached by cycle 329 (6.6 us), the entry error was at most 1.80 K_P and
the largest excursion after TRACK was 70.5, 75.3 and 64.6 ps at the three gains. The rms over the last
32 cycles was at most 16.7 ps, but 3 runs at 176.1 and 111.4 ppm a code and 1 at 263.5 still exceed
30 ps rms over some 32-cycle window in TRACK (largest 65.4 ps), which stays a listed miss. A
64-cycle window brought the largest excursion down to 47.8 ps but took up to 583 cycles to TRACK,
past the 8 us that start-up allows for ACQ.
