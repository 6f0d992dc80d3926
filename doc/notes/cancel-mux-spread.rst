==================================================
cancel: multiplexer paths spread past 1.5 ps at ss
==================================================

Each tap reaches ref_d or fb_d through its own tap inverter and a tree of transmission gates
with an inverter after every level (three levels for the ref line, five for the fb line). The
delay-line bench takes each tap's path delay as its delay through the multiplexer less its
delay at the tap inside the block, at the 600 MHz trims, and reports the rms over the taps of
each line. Without mismatch this spread is 0.83 ps (ref) and 0.87 ps (fb) at tt and 0.59 ps and
1.29 ps at ss. With mismatch at ss (signoff sim, --corner ss --samples 10) it is 1.34 to 3.31 ps
for the ref line and 2.39 to 6.30 ps for the fb line over the ten samples, against 1.5 ps
allowed. The sample with the widest fb spread (sample 9) has the largest residual, 7.23 ps, the
one sample of ten above the 6 ps of the specification, Rows.

The fb paths of a sample fall into groups that follow the tree. In sample 9, taps 8 to 11 lie
8 to 12 ps early and taps 16 to 19 7 to 11 ps late, while neighbours that share all but the
first level differ by 1 to 4 ps. The spread therefore comes from the upper levels, where the
restoring inverters (2.5 um and 1.7 um at L = 0.15) are driven through gates loaded by 2.4 to
4.6 fF of route and see slow edges, so their threshold mismatch turns into delay. The element itself
(n1 driven by a 6 um pfet) gives the tap inverter a sharp edge and adds little.

The multiplexer is unchanged from the first cut, and the 1.5 ps target is not met. The fix is
to size the upper-level inverters and gates for matching (four times the area, L = 0.3) with
the drive to keep their edges sharp, or to flatten the fb tree to two levels with a one-hot
decode.
