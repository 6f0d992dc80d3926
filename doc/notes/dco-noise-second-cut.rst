================================================
dco: phase noise of the second cut
================================================

The second cut holds the starve bias behind an RC of about 2 kHz (vnq and vpq), switches the fine
DAC into the tail nodes and ties every off band plate to its ring node through a keeper. Its phase
noise near 800 MHz is an estimate from simulated sensitivities and the kit's device noise, because
ngspice has no periodic noise analysis: 72 charge kicks of 1 fC, each against an unkicked twin,
give each ring node's impulse sensitivity, `.noise` with the ring frozen at 12 points of its cycle
gives the noise currents of the devices local to each stage, and `.noise` of vnq and vpq, scaled
by the measured sensitivity of f to each, gives the share of the chain, its filter and the bias
core. The ISF's mean is checked against a DC current of 1 uA into each node
(doc/notes/dco-isf-guard-tt.rst).

The runs are `signoff sim build/d2/trial.toml c_noise --corner C -j 1 --out build/sim/s7-noise-C`
(tools/dco_second_cut.py, part noise). The channel's band follows band search's rule from measured
frequencies at ss and ff; the run at tt took its band from the probe's envelope and ran at 866 MHz.
The estimate by source (dBc/Hz) is given in the following table, with the wander from 10 kHz to
1 MHz.

======  =======  =======  ======  =====  =============  ======  =====  ======  ========
corner  carrier  offset   total   ring   starve mirror  dac     bias   filter  wander
        (MHz)                                                   core           (ppm)
======  =======  =======  ======  =====  =============  ======  =====  ======  ========
tt      866.4    100 kHz  -78.0   -78.5  -90.6          -96.6   -93.2  -98.9   16.3
tt               1 MHz    -104.3  -105.3 -111.9         -119.0  -140.1 -138.9
ss      822.4    100 kHz  -77.1   -77.3  -92.4          -98.4   -96.5  -100.8  18.2
ss               1 MHz    -103.2  -103.8 -113.1         -119.5  -142.7 -140.8
======  =======  =======  ======  =====  =============  ======  =====  ======  ========

Both corners meet the architecture's targets of -72 dBc/Hz at 100 kHz, -99 dBc/Hz at 1 MHz and
30 ppm rms of wander. Referred to 800 MHz (20 log of the carrier ratio) the tt figures are -78.7
and -105.0 dBc/Hz. The ring's own devices now set the noise at both offsets. The held bias keeps
the bias core 15 dB or more below them at 100 kHz and out of the picture at 1 MHz.

At ff (`--out build/sim/s7-noise-ff`) the guard stopped the estimate. In the first run the ISF's
mean at n1 predicted 33.0 ppm a uA against 25.3 from the injection, a miss of 30 %, and the
kicks' delays scattered by 0.2 to 0.3 ps from one phase to the next, where tt and ss gave smooth
curves. The kick run, its twin and the period run now take every step at the deck's largest
(trtol 1000), so that a step cut after a kick cannot part the runs' time points, and both runs
then held the same 28,136 time points. The rerun still missed by 48 % at n1 (44.9 against 30.2).
Read again from the saved waves with before and after windows of 1 to 4 edges and a skip of 2 or
3, the kicks gave 45 to 49, 60 to 62 and 91 to 93 ppm a uA at n1, n2 and n3 against 30.2, 47.4
and 65.5 from the injection, while the same reading at ss stayed within 7 % at every node. The
excess at ff is therefore the same at every node and does not come from the windows. Its cause
is not found. One candidate, not tested, is the band keepers: a DC current moves a ring node's
mean, and the off plates follow it through their 2 ns keepers, which the kicks never do. No noise
figure is given at ff, and the runs at tt and ss above were made before the fixed step.

The estimate took 14.5 minutes at ss, too long for the dco bench (doc/notes/dco-bench-noise-step.rst).
