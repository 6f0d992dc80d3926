=====================================================
dco: band sweep read band 57 faster than band 56 cold
=====================================================

The dco bench at ss and -40 C on the lightly starved ring stopped with "band 57 is not slower than
band 56" (run folder build/sim/dcop-dco-sscold-12ns, command `signoff sim signoff/boxtick.toml dco
--corner ss --at temp=-40 -j 1 --out build/sim/dcop-dco-sscold`). The sweep's last deck steps
bands 56 to 63 at fine 0 and then at fine 1023, and waited 12 ns after the one fine change. Band
56 read 348.95 MHz there and band 57, 20 ns later, 349.37 MHz. From the step of 1.6 % between the
same bands at fine 0, band 56 should have read about 355 MHz, so the chain was still 1.7 % short.
With the main share at 20 uA the vf diode starts a full-scale step from a fifth of its top current,
and it is slowest when cold.

The sweep now waits 30 ns after a fine change (FINE_CHANGE_SETTLE in boxtick/dco.py). Band 57
already read within 0.1 % of its expected place 22.5 ns after the change.
