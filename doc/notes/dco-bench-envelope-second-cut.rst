=====================================================
dco: bench envelope too tight for the second cut
=====================================================

The dco bench at tt on the second cut (`signoff sim signoff/boxtick.toml dco --corner tt -j 1
--out build/sim/d2-dco-tt`) stopped in its band sweep with "f(15, 1023) = 931.2 MHz is outside
the envelope 687..929 MHz", and the run at -40 C with "f(9, 1023) = 1031.1 MHz is outside the
envelope 733..1031 MHz". The sweep sets each band's window and time step from the probe codes,
taking 1/f as linear in band, with 6 % either side. The probe gave 1044.9 and 1242.2 MHz in band
0 and 373.0 and 450.9 MHz in band 63 (fine 0 and 1023), so band 15 at fine 1023 was placed at
876 MHz and ran 6.3 % faster. The tail DAC's fine range grows toward the middle bands (19.3 % at
band 15 against 18.9 % in band 0 and 20.9 % in band 63), which the linear rule does not follow.

The band sweep now probes fine 0 and fine 1023 in bands 0, 21, 42 and 63 and joins the probed
bands piecewise, each fine end's period linear in band between two probes. The margin stays 6 %,
and the sweep's windows and step are unchanged. The loop bench's fits keep the two-band probe.

The bench then ran at every corner. Its figures are listed in the following table (run folders
build/sim/s7-dco-tt, build/sim/s7-dco-ss and build/sim/s7-dco-ff).

==========  ==========  ==========  ===========  ==========  ==========  ==========  ==========
corner      fmin        fmax        overlap      fine range  band step   fine step   power
            (MHz)       (MHz)       (%)          (%)         (%)         (ppm)       (mW)
==========  ==========  ==========  ===========  ==========  ==========  ==========  ==========
tt          348.9       1237.4      81.1         22.1        4.34        166.5       3.47
tt, -40 C   310.1       1240.3      83.3         30.1        4.51        197.0       3.12
ss          272.9       1014.8      75.5         16.5        4.85        129.5       3.01
ss, -40 C   212.8       944.0       77.1         27.6        5.60        188.1       2.38
ff          457.1       1546.8      85.2         28.6        4.14        197.3       4.11
==========  ==========  ==========  ===========  ==========  ==========  ==========  ==========

A run took 6.8 core-minutes at tt, 5.6 at tt and -40 C, 5.0 at ss, 6.5 at ss and -40 C and 8.1
at ff (4.6 of them in the band sweep, whose operating point is slow at ff), against a budget of
6, on a machine shared with other runs at a load of 5 to 11 on 8 cores.
