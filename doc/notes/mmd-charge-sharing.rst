=================================================
mmd: swallow lost at low input frequency (charge)
=================================================

A stand-in run at ss with a 400 MHz input and modulus 19 gave a single div edge and then an ld
strobe every 18 input periods, so the swallow of cell 1 was lost every cycle. In the first stage of
each TSPC flop the clocked PMOS sat at the supply end, with the logic PMOS below it. When a1 fell
while the input clock was high, the parallel PMOS of b1b turned on and the charge held between the
clocked PMOS and the logic stack moved onto the precharge node, which rose to about 0.85 V. Over the
long high phase of a 400 MHz clock this discharged the second stage and flipped b1b back. At 2 GHz
the high phase was too short for the error to show.

Every flop in the mmd and the prescaler now has its clocked PMOS next to the precharge node, which
isolates that node from the logic stack while the clock is high. The sweep of all moduli then passed
at 400 MHz (ss) and 500 MHz (tt, ff) as well as at the top frequencies.
