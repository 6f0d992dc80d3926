=====================================================================
model: cold start from reset trims breaks lock on near-integer channels
=====================================================================

The model's cold start runs from the reset trims (0x90 on both lines) on the fitted channel and on
two near-integer channels, with the DAC gain 20 % off both ways. On the fitted channel
(15 + 59000/65536) every run was within 100 ppm by 22.7 to 25.2 us (the slowest of the three gains
at tt, ss and ff of the development fits). On 15 + 65472/65536 (800 MHz at tt) no run stayed within 100 ppm: the 32-cycle
window across each turn of the residue read 103 to 111 ppm, once every 1,024 cycles (20.5 us), for as
long as the run lasted.

On a near-integer channel the residue creeps through the codes and wraps once a turn, where q falls
from 16 to 0. With the unit delay off by tau_f - T_v/16, the feedback edge then steps by
16 (tau_f - T_v/16), which lies inside the loop's bandwidth, so the output phase takes the step. On the
development fits of tt the reset trim gives tau_f = 86.0 ps against 78.1 ps needed at 800 MHz, a
126 ps step. The loop spreads it over a few hundred nanoseconds, which is still more than a 32-cycle
window holds at 100 ppm (64 ps). At 750 MHz (15 + 64/65536) the same trim is 2.7 ps off, the step is
43 ps and lock holds. The LMS cannot remove the error there,
because q changes only four times in 256 cycles and the spread rule (32 changes) freezes it, as it
is meant to on integer channels.

Fix: none in the model, which keeps the logic as designed and prints ``lock_us`` as infinite for
these runs (``lock_near_integer_us``; the fitted channel is ``lock_fitted_us``). The lines must start
each channel with tau_f within a few picoseconds of T_v/16 (about 4 ps for a step that a 32-cycle
window hides), which no single reset code gives over 600 to 900 MHz (T_v/16 spans 69 to 104 ps), or
the fb line must calibrate on a near-integer channel within the cold-start budget. A zero-mean four-phase offset on the modulator input, tried in the model to
spread the codes, left the trims unmoved within the run and broke lock on the fitted channel too, so
it is not proposed.
