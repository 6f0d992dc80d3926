=================================================
flow: clk_ld and clk_ref datapaths miss setup
=================================================

The logic misses setup by far at the slow corner (ss_100C_1v60 with the 5 % derate). Two paths
set the figure, and both are logic depth, not placement or wire load:

* clk_ld (13.333 ns): from gear_q in u_loop.u_filter through the gear's step mux, shift_centre,
  the shift_low and shift_high clamp of load, the apply mux, word_full, its saturation and the
  window sum to load_q and word_sum_q. About 80 cells in series, 27.8 ns before placement.
* clk_ref (20 ns): the FLL's correction, from phase_q through the error, its clamp, the 40 by
  17 bit product with inverse_q, rounding and clamping to word_o in u_fll. 32.8 ns before
  placement.

The figures before placement come from report_checks in OpenROAD on 2_1_floorplan.odb of the run
flow/run.sh build/flow, with the slow Liberty alone and the flow's SDC. clk_pre meets with 2.5 ns
to spare there.

The flow's repair cannot recover a factor of two. The paths must be cut in the RTL, for example
by registering word_sat before it enters the window sum, computing the clamp bounds from the
registered integral one cycle ahead, and registering the FLL's product a cycle before the word
update. A multicycle exception was not used, because the
window sum accumulates every clk_ld cycle.

After routing, the run flow/run.sh build/flow (6_finish.rpt, parasitics from OpenRCX) gives a
worst setup slack of -15.12 ns on clk_ld (endpoint u_loop.u_filter.load_q[25]) and -14.24 ns on
clk_ref (u_fll.word_o[8]), both at the slow corner. Hold is met with 0.09 ns at the fast corner,
and the route is clean (no DRC, antenna or unrouted net).
