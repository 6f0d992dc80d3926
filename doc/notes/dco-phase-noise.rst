=================================================
dco: phase noise above the -98 dBc/Hz design aim
=================================================

The ring now runs lightly starved. Its devices are 2.5 times as wide as in the first cut (pfets
27.5 x 0.3 um, nfets 25 x 0.45 um, heads 370 x 1 um, tails 135 x 1 um) and a bank unit is two
1.6 x 2.2 um MIM capacitors, so that the ring carries about twice the current at the same
frequency. The vn mirror pfet XMFM is 162 x 0.5 um and holds vn near 1 V, which leaves the tails
far stronger than the switches they feed. The vn diode XMND is 24.4 x 2 um. The main share XMMN
is halved to 20 uA, so that the DAC's 48 uA sets a larger part of vf and the fine range holds
although the ring follows its starve current less.

The dco bench estimates the phase noise near 800 MHz from simulated sensitivities and the kit's
device noise: 24 charge kicks of 1 fC at spread phases give each ring node's impulse sensitivity,
`.noise` with the ring frozen at 12 points of its cycle gives the noise currents of the devices
local to each stage, and `.noise` of vn and vp, referred to the node where each starve-chain
device enters and scaled by the measured sensitivity of f to a current there, gives the chain's
share. With 48 kicks and 24 frozen points the same deck at tt gave -95.14 dBc/Hz against -95.08,
so the sampling does not limit the estimate. The estimate does move with the code, however. At tt
a first run with the sweep's fine changes settled for 12 ns picked a fine code a few steps away
and gave -96.07 dBc/Hz at 837.7 MHz.

The runs of record are `signoff sim signoff/boxtick.toml dco --corner C --at temp=T -j 1 --out
build/sim/dcop-dco-C`, with T the corner's own temperature so that the cold row does not add a
run. The estimate by source (dBc/Hz) at each corner is given below.

======  =======  =======  ======  =============  ======  ======  ======  ======
corner  carrier  offset   total   starve_mirror  ring    bias    dac     filter
        (MHz)                                            core
======  =======  =======  ======  =============  ======  ======  ======  ======
tt      838.2    100 kHz  -64.0   -74.6          -70.4   -65.9   -86.4   -77.4
tt               1 MHz    -95.3   -100.2         -97.7   -109.2  -107.9  -116.1
tt               10 MHz   -118.3  -121.5         -122.3  -136.4  -128.2  -155.7
ss      820.2    100 kHz  -65.8   -77.4          -67.5   -72.5   -90.0   -83.0
ss               1 MHz    -93.2   -100.6         -94.2   -115.6  -110.9  -122.2
ss               10 MHz   -116.2  -121.3         -118.0  -145.4  -130.9  -163.3
ff      873.9    100 kHz  -58.6   -69.6          -78.1   -59.3   -82.0   -71.6
ff               1 MHz    -94.6   -96.8          -105.5  -102.1  -103.9  -109.7
ff               10 MHz   -117.0  -118.9         -129.6  -130.4  -123.0  -150.5
======  =======  =======  ======  =============  ======  ======  ======  ======

L(1 MHz) improved by 4.2, 3.9 and 6.6 dB at tt, ss and ff over the first cut (-91.1, -89.4 and
-87.9 dBc/Hz) but is still short of -98 dBc/Hz at every corner. Referred to 800 MHz (20 log of the
carrier ratio) the tt figure is -95.7 dBc/Hz. From 1 to 10 MHz the total falls by 23.0 dB at tt
and 23.0 dB at ss, so the flicker corner of the phase noise now lies below 1 MHz.

At tt and ss the ring nfets lead (XMN1 -100.4 dBc/Hz at tt, XMN3 -97.5 at ss), because a hot ring
follows its switches rather than its tails. At ff the ring follows its starve current closely and
the chain ahead of vn leads: XMF -101.6, XMND -102.5, XMMN -103.1 and the bias core's nfet -104.1
dBc/Hz. Each trial that starved the ring harder cut the switches' share and raised the chain's by
more (doc/notes/dco-noise-heavy-starve.rst), long tails slowed the fine code
(doc/notes/dco-noise-long-tails.rst), and longer ring nfets cost the top of the range
(doc/notes/dco-noise-ring-length.rst). The next steps are more current in the vn branch, which
quiets XMND and speeds the vn pole, and a longer vf diode for the ff corner.

The other bench figures of the same runs are given below.

=========================  ======  ======  ======
figure                     tt      ss      ff
=========================  ======  ======  ======
fmin (MHz)                 386.2   309.1   483.8
fmax (MHz)                 1288.5  1065.6  1600.6
overlap (%)                84.0    71.6    91.1
fine step (ppm a code)     132.2   84.9    211.4
fine range (%)             15.6    9.2     27.2
fine settling (ns)         10.30   13.56   8.61
supply current (uA)        2087    1862    2413
=========================  ======  ======  ======

The DCO draws 3.76 mW at tt, within the 4 mW budget. At ss and -40 C the top of the range is
1028.5 MHz. The fine code settles about 1.6 to 2.5 ns slower than in the first cut (8.74, 11.08
and 6.62 ns), because the tails put about 4 pF of gate on vn and the vf diode starts from a
smaller current.
