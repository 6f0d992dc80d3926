==============================================
dline: bench longer than 4 minutes a corner
==============================================

The delay-line bench must take at most 4 minutes a corner or mismatch sample on one core. It
now measures each tap through the multiplexers once, in one run of 24 reference periods, and
computes the 129 codes from those tap delays, with every other step on single-edge probe runs
that read the taps inside the block. At tt (signoff sim, --corner tt --samples 0, on a machine
shared with other runs) the bench took 653 s, spent as follows:

===========================================  ========  =====
step                                          runs      s
===========================================  ========  =====
probes: range ends, searches, rest points     9         91
run through the multiplexers                  1         364
detector offset by bisection                  5         117
coarse-step ends for the fine-range figure    5         74
===========================================  ========  =====

The run through the multiplexers alone takes 14,600 time points at about 25 ms a point, because
every edge of both lines and both multiplexers moves in every period. A relative truncation
tolerance of 2 instead of 1 saves a quarter of the points but moves single element delays by
0.2 ps rms, which is a tenth of the residual, so it was not taken. A mismatch sample leaves out
the 900 MHz channel, the detector and the coarse-step ends, and takes about 8 minutes.

calibrate() with through off, as the loop's fits can call it, leaves out the run through the
multiplexers and takes about 4 minutes with the detector, about 2 without.
