================================================
dco: unit carry lost 2 ps to driver skew
================================================

In the second cut every fine DAC group is a set of fingers on a tail node, switched in by its
own drain, so a code change has no mirror pole to settle. The first carry run at tt (band 15,
fine 511 to 512 and back through buf_2 cells, run folder build/sim/d2-carry-tt) still showed one
period 2.6 ps long at 511 to 512 and one 1.6 ps short on the way back, 1.96 ps of extra phase
against the 2 ps aim. The bit-5 carry (223 to 224) added 0.89 ps.

The lsb groups turned off before unit 8 turned on. fined5 fell 407 ps after the code edge and
th8 rose at 649 ps: fine9 drives the whole decoder, the decoder gate is slower than an inverter,
and a minimum inverter drove the 69 switch gates of a unit. For the 240 ps between them the tail
lost 64 lsb of conductance, about 1.3 % of the frequency.

Every fine bit now passes four stages (two buffers, the decoder gate or a minimum inverter that
stands for it, and a driver), the second stage of the lsb bits drives a gate load like the
decoder's fanout, and each driver is sized for its switch gates (five times minimum for a unit).
The unit carry then added 1.41 ps and the bit-5 carry 0.63 ps at 50 steps a cycle (run folder
build/sim/d2-carry3-tt); see doc/notes/dco-carry-edge-interpolation.rst for the step.
