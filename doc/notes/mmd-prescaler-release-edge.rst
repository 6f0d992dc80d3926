====================================================
divider bench: prescaler miscount at the rst release
====================================================

The divider bench at tt with the new DCO (build/sim/dcoh-divider-tt, first run) printed miscounts
= 2. The mmd counted every cycle right at 12 and 19, and the margin runs at 1530 MHz were clean.
Both errors came from the prescaler's first state in the runs driven by the DCO at 1391 MHz: the
first input edge came 34 ps (0.05 of a period) after rst crossed mid-supply, while rst was still
falling, and the prescaler did not take it. The Johnson check expects the first edge after the
release to move the counter. The release time was fixed at 12 ns, so where it fell against the
DCO's phase changed with the DCO.

The bench now first runs the DCO with both dividers held in reset, which every counting run
repeats up to the release, and releases rst so that it crosses mid-supply half a period after an
input edge. The margin runs place their source's phase the same way.
