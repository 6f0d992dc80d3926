=====================================================
dco: filter switch too weak at vn
=====================================================

fast shorts the bias filter's resistors while the bias settles. In the band-change run of
tools/dco_second_cut.py at tt (fast high, run folder build/sim/d2-band2-tt) the frequency still
fell by about 0.5 ppm a ns 300 ns after start-up, which put 38 ppm into band_settle_ppm that the
band change did not cause. vnq sat 1.0 mV above vn at 20 ns and 0.6 mV at 310 ns, a time
constant near 480 ns on about 47 pF. The ring's start had moved vnq through the tail and DAC
gates, and the shorting nfet (4 x 0.15 um) had its source near 1 V with its body at vss, so
about 0.1 V of overdrive was left and it measured near 9.5 kohm. vnq moves the frequency by
about 0.5 ppm a uV.

The switch on vn is now 40 x 0.15 um. The switch on vp, whose source sits near 0.5 V, stays
at 4 um.
