=========================================
cancel: floating nodes in every element
=========================================

The coarse load of the first cut was three nfets in each element with the drain on n1 and the
source left open, 93 floating nodes over the two lines. The fine trim switched each diode
segment at its source, which left that source floating between vss and vn less a threshold
while the switch was open. A node without a DC path settles only through junction leakage, and
it keeps the simulator's time step short while it moves. The loop's settling run, which holds
this block on transistors, took about 55 time points a ns while nothing switched.

The coarse nfets are gone (see cancel-trim-range), and each segment is now switched at its drain,
so an open segment holds its drain at vss. In a run through the multiplexers at tt (24 reference
periods, scratch deck of the delay-line bench) the simulator took 5.7 time points a ns between
edges, the 200 ps step limit of that deck. The loop's settling run has not been rerun with the
new block.
