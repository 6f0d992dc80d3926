============================================================================
model: reset trims leave a phase step at each wrap of a near-integer channel
============================================================================

On a near-integer channel the residue creeps through the codes and wraps once a turn, where q falls
from 16 to 0 (15 + 64/65536) or rises from 0 to 16 (15 + 65472/65536), once every 1,024 cycles (20.5
us). With the fb unit delay off by tau_f - T_v/16, the feedback edge steps by 16 (tau_f - T_v/16) at
each wrap, inside the loop's bandwidth, so the output phase takes the step. The LMS cannot remove
the error, because q changes only four times in 256 cycles and the spread rule (32 changes) freezes
it, as it is meant to on integer channels. The reset trim 0x90 gives tau_f = 86.0 ps on the
development fits at tt and 87.7 ps on the fitted tt lines, against 78.1 ps needed at 800 MHz and
83.3 ps at 750 MHz.

The lock time counts only until the frequency has stayed within 100 ppm for 512 cycles, so a wrap
that comes later is a spur and a lock-detector matter. The following table gives the largest
32-cycle frequency error in the 256 cycles after each wrap once locked, for the near-integer cold
start (DAC gain 0.8, 1.0 or 1.2, seeds 1 to 8) with the largest such error, the longest run of equal
decisions after lock over all cold starts, and the slowest near-integer lock.

=========================  ============================  ================  ============
fits                       error after each wrap (ppm)   longest run       lock (us)
=========================  ============================  ================  ============
development, tt            103 to 151                    418               25.3
development, ss            116 to 195                    594               26.2
development, ff            96 to 157                     425               24.2
fitted tt, noise left out  69 to 91                      240               39.8
=========================  ============================  ================  ============

The error leaves 100 ppm after most wraps, but the longest run stays under the 1,024 equal decisions
that drop lock, and the monitor's threshold (82 counts in 1,024 cycles, over 5,000 ppm) is far away,
so the lock detector would keep lock through every wrap. The fitted tt row leaves out the run that
did not lock: on 15 + 65472 at DAC gain 0.8 the loop never left the middle gear in 5,120 cycles.
There each step of q (every 64 cycles) moves the feedback edge by tau_f - T_v/16 = 9.6 ps, which the
middle gear's integral follows, so no 32-cycle window was both settled and balanced. On 15 + 64 the
wraps delayed TRACK to 41.5 us in the same way.

Fix: none in the model. Near-integer channels need tau_f within a few picoseconds of T_v/16 at the
start (about 4 ps for a step that a 32-cycle window hides), which no single reset code gives over
600 to 900 MHz (T_v/16 spans 69 to 104 ps). Either the trim presets are set by channel before the
restart (TRIM_SET), or the fb line calibrates on a near-integer channel within the cold-start
budget.
