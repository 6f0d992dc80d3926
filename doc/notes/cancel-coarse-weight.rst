==================================================
cancel: fine range short of the coarse step at ss
==================================================

Segments 6 and 7 of the trim diode were drawn 4 % and 6 % narrower (W/L 10.1 and 19.8), as
cancel-fine-range-low-codes proposed. A scratch deck that sends one edge through both lines at
the ends of every coarse setting (build/sim/canc-trim-C-tt and canc-trim-C-ss) then gave the
fine range past the next coarse step, in ps, for the fb line.

======  ======  ======  ======  ======  ======  ======  ======
corner  0 to 1  1 to 2  2 to 3  3 to 4  4 to 5  5 to 6  6 to 7
======  ======  ======  ======  ======  ======  ======  ======
tt      3.05    2.07    1.91    1.98    1.46    1.21    1.22
ss      1.75    1.27    1.07    1.14    0.77    0.65    0.58
======  ======  ======  ======  ======  ======  ======  ======

The carries of bits 6 and 7 no longer stand out, but at ss every step from coarse 4 up stays
under 1 ps. There the unit delay grows by only 0.17 ps a fine step, so a fine range that passes
the coarse step by 5.6 fine steps passes it by about 1 ps. The coarse segments are now drawn
12 % narrower again (W/L 4.65, 8.9 and 17.4), so that a coarse step weighs 22 fine steps.
The same deck (build/sim/canc-trim-D-tt and canc-trim-D-ss) then read:

======  ======  ======  ======  ======  ======  ======  ======
corner  0 to 1  1 to 2  2 to 3  3 to 4  4 to 5  5 to 6  6 to 7
======  ======  ======  ======  ======  ======  ======  ======
tt      5.32    3.70    3.38    3.15    2.59    2.09    2.15
ss      3.62    2.62    2.28    2.00    1.62    1.28    1.23
======  ======  ======  ======  ======  ======  ======  ======

The range is 47.6 to 127.4 ps at tt and 58.6 to 118.3 ps at ss. The fine step at coarse 0 is
still 0.67 ps at tt (0.49 ps at ss), because the delay rises three to four times faster with
diode width at the low codes than at the high ones. A fine step of 0.5 ps there would leave too
little fine range at the high codes, so the fine step row stays open.
