===================================================
flow: global route filled met1 and met2
===================================================

1. What was seen
================

The lean logic (logic-lean-filter.rst) synthesised to 12,789 kit cells. With CORE_UTILIZATION 30,
PLACE_DENSITY 0.50, two sites of padding in global placement and one in detailed placement, and
half of met1 held back from global route, the run of the flow bench (``signoff sim`` with a
configuration holding only the flow bench, NUM_CORES=3, run folder build/sim/s7-lean-flow) reached
detailed route after 19 minutes. Its stages took the times listed below.

=============================  ==========
stage                          minutes
=============================  ==========
synthesis                      2.0
floorplan and placement        8.0
clock tree and its repair      1.5
global route                   4.4
detailed route, 3 iterations   9.5
=============================  ==========

Pin access took 2.7 minutes in global route and 2.3 minutes again in detailed route. The detailed
router left 3,508 violations after its first iteration (1,349 met1 shorts, 849 met1 spacing), 1,108
after the second and 821 after the third, about 3 minutes an iteration. The run was stopped there,
after 27 minutes, so it gave no routed figures.

2. Cause
========

Global route reported met1 at 49 % and met2 at 43 % of their resources, met3 at 9 % and met4 at
11 %. The router prefers the lowest layers, so the long routes stayed on met1 and met2 beside the
pin access vias, and the detailed router met them as shorts. The detailed route put 192 mm of its
443 mm of wire on met1 and 31 mm on met3.

3. Fix
======

flow/fastroute.tcl holds back 85 % of met1, 50 % of met2 and 30 % of the layers above, so that most
of met1 stays for pin access and the long routes climb to met3 and met4.

4. Result
=========

With these settings and each word entering the filter's window sum one ld late, the flow bench's
run (same command and folder, NUM_CORES=3, the machine otherwise held to this run) routed clean and
met timing. Its figures are listed below.

=================================  ===============
figure                             value
=================================  ===============
setup slack, slow corner           +0.09 ns
hold slack, fast corner            +0.09 ns
routing, antenna, unrouted         0, 0, 0
cells (fill and taps left out)     13,792
cells after synthesis              12,769
run time                           33.25 minutes
=================================  ===============

Global route gave met1 75 %, met2 55 %, met3 38 % and met4 23 % of their reduced resources. The
detailed router's first iteration left 2,496 violations (431 met1 shorts) in 2.5 minutes, and the
route was clean after seven iterations. The stages took the times listed below.

=============================  ==========
stage                          minutes
=============================  ==========
synthesis                      1.3
floorplan and placement        5.1
clock tree and its repair      0.7
global route                   3.7
detailed route                 20.9
finish and reports             0.9
=============================  ==========

Detailed route is still most of the run. Its first pass took 11.4 minutes, 2.3 of them in pin
access. The check after it found 13 antenna violations, the repair placed 15 diodes, and the
router then ran pin access and an incremental route again, about 9 minutes more. The run is 33
minutes against the 20 of the budget. The logic still holds 12,769 cells after synthesis against
8,000 (logic-lean-filter.rst), and every stage scales with it. A larger antenna margin in the
repair after global route, so that the check after detailed route finds nothing, was not tried.
