==================================================================
model: the rms time error gave a bandwidth that moved with the seed
==================================================================

The first cut of the model linearised the bang-bang detector with sigma_t equal to the rms time error
of an 8,192-cycle run in TRACK. On the integer channel at tt that rms read 10.1 to 21.1 ps over four
seeds, so one and the same loop showed a bandwidth of 0.39 to 0.81 MHz. The flicker part of the DCO
noise drives slow phase excursions that the loop follows only at its slew rate. They swell the rms
but do not set the detector's small-signal gain, and a 32,768-cycle run did not settle it either
(12.8 to 19.8 ps).

Fix: K_bb is fitted to the jitter transfer measured in the time domain, by sinusoidal modulation of
the reference at 0.35, 0.5, 0.7 and 1.0 MHz with every noise source on (3 ps amplitude, 32,768 cycles
a tone), and sigma_t = sqrt(2/pi)/K_bb is read back from the fit. The linear loop with that K_bb gives
the bandwidth, the peaking and the jitter by source. Over two seeds the bandwidth then read 0.52 to
0.57 MHz on the integer channel and 0.83 to 0.84 MHz on the fitted channel. A single tone's reading
scatters by about 1 dB, which the least-squares fit over four tones averages. The rms is still
printed (``sigma_rms_ps``) beside the fitted value (``sigma_t_ps``).
