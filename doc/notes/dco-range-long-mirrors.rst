=================================================
dco: slow end too fast with 1 um starve mirrors
=================================================

With every starve mirror at L = 1 um (widths scaled to keep W/L), the bank of 4.3 fF units and the
main share at 80 uA, a four-code probe of bias and dco at ff (1.89 V, -40 C) gave 653.9 MHz at
band 63, fine 0, against the 580 MHz that the slowest code must reach. The fine range in band 0
fell to 9.7 %, below the 10 % planned. The wider heads and tails hold more charge on the virtual
rails, so each edge is less limited by the starve current.

The bank unit is now 1 x 2.2 um of MIM (5.4 fF), the main share is 40 uA, so that the DAC's 48 uA
is the larger part of the starve current, and the mirror into the ring is 1.8x. The same probes
then gave the figures below (MHz, band and fine code in brackets).

=============  ==========  =============  ===========  =============
corner         f(0, 0)     f(0, 1023)     f(63, 0)     f(63, 1023)
=============  ==========  =============  ===========  =============
tt             1200.7      1391.6         322.3        451.5
ss, 125 C      1063.7      1142.5         265.9        325.7
ss, -40 C      798.6       1077.2         172.9        287.0
ff, -40 C      1338.9      1719.9         402.4        636.2
=============  ==========  =============  ===========  =============

The fine range in band 0 is 7.4 % at ss (125 C) in this probe, still short of 10 %, because band 0
runs near the ring's own speed limit. The band overlap holds: the dco bench at ss gives 36.8 % with
a largest band step of 4.57 %.
