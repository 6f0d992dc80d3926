=============================================
mmd: modulus latch could not store a high bit
=============================================

The first modulus latches wrote mod through a single NMOS pass device. In a stand-in run at tt with a
2 GHz input and mod stepped through every code, every divider cycle stayed at 12. The pass device
only lifts the storage node to Vdd less its threshold with body effect (about 0.9 V), and the keeper
NMOS at L = 1 um sank as much current as the pass device delivered, so the node settled near 0.7 V,
below the trip point of the forward inverter. A longer keeper alone would leave no margin at ss.

The latch now uses a transmission gate driven by div and its own inverted copy (divb), with weak
L = 1 um keepers. The same sweep then gave every modulus from 12 to 19 at tt, ss and ff.
