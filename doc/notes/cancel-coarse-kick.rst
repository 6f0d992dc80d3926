=============================================
cancel: coarse gate lines bowed the fb line
=============================================

The coarse load is a set of nfets with open sources on n1, so while n1 rises their channels couple
the edge into the coarse gate lines. With the lines driven through 1 kohm, as from a logic cell, the
kicks of one element had not settled before the next element switched, and they piled up over the
first six to eight elements. A probe run at fb trim 7/13 (tt) showed the first elements of the line
up to 2.2 ps faster than the rest, a 3 ps bow in the taps that calibration cannot remove. Local
drivers of 150 ohm left the same 2.2 ps at coarse 6, while a 10 ohm bench drive removed it, which
pointed to the lines and not to the starve bias.

Each coarse line now has its own driver with a 32 um pfet (about 40 ohm). The first element is
then 0.6 ps fast and the others lie within 0.3 ps of the mean.

The coarse load and its line drivers were later removed, when every trim bit moved into the
starve diode (see cancel-trim-range).
