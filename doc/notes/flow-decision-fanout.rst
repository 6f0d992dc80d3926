==================================================
flow: the decision's fan-out in series with adders
==================================================

In the second cut of the filter the decision (decision_q in boxtick_loop) chose the step constant
in front of every adder. Before placement its net reached a few hundred mux selects and both LMS
through six clkbuf_1 in a chain, 4.4 ns, and only then entered the adders. The DAC code
(u_dither.code_o) missed setup by 2.80 ns at the slow corner (NUM_CORES=1 flow/run.sh build/f1-flow
floorplan, report_checks on 2_1_floorplan.odb).

The filter and both LMS now form the sums of both decisions from registers and let the decision
pick the results at the end, where its buffering overlaps the adders. code_o then met with 0.31 ns
in the same check.
