=================================================
dco: phase noise above the -98 dBc/Hz design aim
=================================================

The dco bench at tt (build/sim/dcoh-dco-tt) estimates the phase noise at band 21 near its mid
code, where the ring runs at 825.0 MHz. The figures are an estimate from simulated sensitivities
and the kit's device noise: 24 charge kicks of 1 fC at spread phases give each ring node's
impulse sensitivity, `.noise` with the ring frozen at 12 points of its cycle gives the noise
currents of the devices local to each stage, and `.noise` of vn and vp, referred to the node
where each starve-chain device enters and scaled by the measured sensitivity of f to a current
there, gives the chain's share. The estimate is L(1 MHz) = -91.1 dBc/Hz against the -98 dBc/Hz
aimed at. The sources at 1 MHz (dBc/Hz) are given below.

==============  ==========  =========  ==========
source          100 kHz     1 MHz      10 MHz
==============  ==========  =========  ==========
starve_mirror   -66.9       -93.8      -116.8
ring            -67.2       -94.8      -120.2
bias_core       -62.9       -106.9     -137.3
dac             -86.8       -108.2     -128.2
filter          -74.6       -113.1     -153.2
total           -60.2       -91.1      -114.9
==============  ==========  =========  ==========

The bias filter does its part. In the first cut the unfiltered chain set L(1 MHz) near -77 dBc/Hz,
73 % of it from the bias core, and the bias core is now at -106.9 dBc/Hz. What is left comes from the ring's own switching devices and from the
starve mirrors after the filter. In a frozen-point breakdown of an earlier sizing at tt (band 16,
875 MHz) the largest chain terms were the vn diode (XMND, -94.7 dBc/Hz) and the main share
(XMMN, then 1 x 1 um, -95.2 dBc/Hz), ahead of XMF and XMFM. XMMN is now 4 x 4 um.

No fix is in this cut. The next steps are a longer vn diode and larger ring switches, each of which
slows the fine code's settling (8.7 ns at tt now) or the top of the range, and must be checked at
ss and -40 C.
