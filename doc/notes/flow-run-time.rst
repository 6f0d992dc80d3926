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

After the timing repair
=======================

The logic of commit bfeae6d synthesises to 19,140 kit cells against 12,601 before, because the
clk_ld filter now forms every candidate word, DAC code and dither accumulator of both decisions and
of each shift from registers (rtl/loop_filter.sv grows from about 2,500 to 10,200 generic cells,
while the FLL shrinks from 8,086 to 5,275). The run ``flow/run.sh build/flow2`` (NUM_CORES=3)
took about 17 minutes to the clock tree on an idle machine, and global routing 7.8 minutes. Its
detailed router met 12,326 violations after the first iteration, against 5,383 before, and ran
while the CI rehearsal at e849a83 held all eight cores, at the lowest priority, so its time is no
measure. The route ended clean (doc/runs/flow.txt): setup +0.16 ns at the slow corner, hold +0.09
ns at the fast corner, no routing, antenna or unrouted-net violation, 19,999 cells. A flow of this size cannot join a CI run that already takes 94 to 99 minutes of its two
hours, so the flow stays outside CI as ``make flow``.

A run near 10 minutes needs a filter that takes a shift one ld later, so that only the two
decisions' candidates are formed, and the same sparing structure in the LMS. That changes the
loop's cycle behaviour, so the model's LoopFilter must change with it.

The lean logic
==============

With clk_ld at its running bound and the lean filter, LMS and FLL (logic-lean-filter.rst), the
logic synthesises to 12,769 cells, and the flow became the CI bench ``flow`` (benches/flow.py). Its
run routed clean and met timing in 33.25 minutes on three cores (flow-lean-routing.rst), against
the budget's 20.
