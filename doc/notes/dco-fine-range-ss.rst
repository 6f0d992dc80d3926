=====================================
dco: fine range near 8 % at ss
=====================================

With starve diodes 1 um wide and tails eight times wider, the fine DAC moved the frequency by about
8 % at ss in band 0 against 19 to 22 % at ff (four-code probe runs of bias and dco). vn sat at 1.12
to 1.23 V at ss, so the tails worked as resistors rather than current sources and the ring followed
its starve current weakly: d ln f / d ln I was 0.22 at ss.

The diodes are now 4 um (nfet) and 11 um (pfet) wide at low overdrive, with tails and heads four times
wider, and the DAC carries a larger share of the starve current. The bench gives a fine range of
11.9 % at ss and 29 % at ff. The spread is set by temperature rather than process. A probe of an
earlier sizing at tt gave 28.5 % at -40 C and 13 % at 125 C, while ss and ff at 27 C matched tt.
The fine step therefore spans 111 to 264 ppm over the corners, and the logic must not take one
figure for all of them.
