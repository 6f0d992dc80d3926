===================================
flow: one run takes about 50 minutes
===================================

The stock flow on the logic took about 51 minutes of stage time on three cores (NUM_CORES=3,
run flow/run.sh build/flow, sum of the stages' elapsed times in the logs, without the stopped
attempts of flow-cts-repair-time.rst). The detailed router took 32.8 minutes of it. Its first
iteration alone took 4 minutes and left 5,707 violations, and 2,599 remained after the third,
1,895 of them met1 shorts. The route was clean after the later iterations, and again after the
9 antenna diodes and the reroute that followed. Global route took 6.9 minutes, most of it in
pin access, and the tree with its repair 3.8 minutes.

The design holds 15,659 cells besides fill and taps (1,367 of them flip-flops, 3,216 repair
buffers), on a core of 297,786 um2 at 40 % utilisation. A run near 10 minutes needs fewer cells, chiefly narrower
products in the FLL, or a router setting that clears the met1 shorts sooner. Neither was tried.
Until then the flow runs outside CI as ``make flow``, whose figures are kept in doc/runs/flow.txt.
