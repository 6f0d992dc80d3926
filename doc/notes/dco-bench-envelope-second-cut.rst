=====================================================
dco: bench envelope too tight for the second cut
=====================================================

The dco bench at tt on the second cut (`signoff sim signoff/boxtick.toml dco --corner tt -j 1
--out build/sim/d2-dco-tt`) stopped in its band sweep with "f(15, 1023) = 931.2 MHz is outside
the envelope 687..929 MHz", and the run at -40 C with "f(9, 1023) = 1031.1 MHz is outside the
envelope 733..1031 MHz". The sweep sets each band's window and time step from the four probe
codes, taking 1/f as linear in band, with 6 % either side. The probe gave 1044.9 and 1242.2 MHz
in band 0 and 373.0 and 450.9 MHz in band 63 (fine 0 and 1023), so band 15 at fine 1023 was
placed at 876 MHz and ran 6.3 % faster. The tail DAC's fine range grows toward the middle bands
(19.3 % at band 15 against 18.9 % in band 0 and 20.9 % in band 63), which the linear rule does
not follow.

The windows that the sweep did read (bands 0 to 15, fine 0 and 1023) give an overlap of 82.7 %,
a largest band step of 3.07 % and a least fine range of 19.3 % at tt. The envelope rule is part
of the bench and was not changed here, so range_low, range_high, band_overlap and
range_high_cold were not judged on this cut.
