=================================================
mmd: written modulus half applied at ss and -40 C
=================================================

The divider bench at ss, 1.71 V and -40 C (build/sim/dcoh-divider-ss-cold), with the new DCO at
its fastest code (1118.5 MHz), stopped with "the written modulus never appeared in the step run".
In the step run the logic's flop writes 19 (mod = 7) through kit buffers just after an ld edge. mod0
and mod2 reached 1.71 V within 1 ns, but the following cycles counted 16, 16 and 16 input edges, so
only mod2 took effect. The runs with a fixed modulus counted 12 and 19 right at 1118.5 MHz and, from
a source, at 1230.3 MHz, and the same step run applied 19 on the first cycle at tt, ss (125 C) and
ff. A fixed modulus is present from the operating point on, so those runs never exercise the
modulus latches, and only the step run does.

The bench saves no latch node. Since only mod2 took effect, the latches of mod0 and mod1 (p0 and
p1) did not take the new code, and they differ from mod2's latch in their load (20 um of route and
four gates each, against 6 um). The DCO now reaches 1118 MHz at this crossing where the first cut
reached 893 MHz, which shortens div's high phase, the latches' only window. No fix is in this cut,
and the case is listed as unmet.
