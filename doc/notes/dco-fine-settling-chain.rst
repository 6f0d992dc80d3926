=====================================================
dco: band sweep read band 1 faster than band 0
=====================================================

The first dco bench run at tt on the new DCO (build/sim/dcoh-dco-tt) stopped with "band 1 is not
slower than band 0". The sweep alternated fine 0 and fine 1023 every other window and allowed
2.5 ns after each change, and band 1 read 1359.9 MHz at fine 1023 against 1351.9 MHz for band 0.
A step from fine 0 to 1023 in band 0 at tt, with the ring's period read cycle by cycle, settled
from 1288.7 MHz to 1327 MHz within 2.4 ns, 1400.3 MHz after 11 ns, 1404.1 MHz after 22 ns and
1404.8 MHz after 54 ns. The starve mirrors at L = 1 um put about 1.2 pF on vf, 1.1 pF on vn and
2.7 pF on vp, so the chain's three poles sit near 1 to 2 ns each where they were ten times faster.

The band sweep now runs the eight bands of a deck at fine 0 and then at fine 1023, so each deck
has one fine change, and a window after a fine change waits 12 ns (within 0.2 % of the final
frequency at tt). The run took 11 min 36 s. The fine code's settling is printed by the bench
(fine_settle_ns) for the loop model.
