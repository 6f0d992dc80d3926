==================================================
dco: lsb split not monotonic with finger mismatch
==================================================

With the 15 unit cells decoded, 10 seeded mismatch samples of the DAC step bench at tt (a DC sweep
of vn at both sides of every carry) gave unit carries of 1.37 to 3.38 lsb, all rising, but carries
into bit 4 and bit 5 of the lsb segment of -1.21 to 1.80 lsb, six samples below zero. The 69
fingers that split the lsb unit were 1 x 2 um and carry about 43 nA each, deep in weak inversion,
where a finger's current follows its threshold mismatch exponentially. A carry into bit 4 or bit 5
adds only two fingers over the codes below it.

The fingers are now 3 x 6 um, nine times the area at the same W/L. The same 10 samples then gave
inner carries of 0.95 to 1.87 lsb and unit carries of 1.63 to 3.31 lsb.
