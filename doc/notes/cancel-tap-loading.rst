================================================
cancel: the multiplexer loaded every other tap
================================================

The first multiplexer was a transmission-gate tree hung directly on the taps. Level 1 connects one
tap of every pair to its node, and which one depends on the select, so half the taps carried the
node, the next gate and the level-2 branch. A run with every tap probed (tt, nf = 0) showed the
element delays alternating between 90 and 99 ps, and taps 3 and 4 through the tree differed by
4.6 ps more than their neighbours. A pass-nfet tree on the starved output tried before that was
worse: the starved stage had to discharge the whole path, and the root took 350 ps to follow.

Each tap now drives one inverter whose output feeds the tree, so every tap sees the same gate load
whatever the select. With the tree on the buffered taps the element delays stay within 0.3 ps of
their mean for every select.
