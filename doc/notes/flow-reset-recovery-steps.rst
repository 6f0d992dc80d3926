==============================================
flow: step registers loaded the clk_ld reset
==============================================

With an asynchronous reset on the filter's 486 step flops, the clk_ld reset net (u_reset_ld.rst_no,
unbuffered before placement) carried about 1,100 pins, and the recovery check of u_modulator's flops
through the restart AND fell from 2.70 ns to -0.99 ns at the slow corner (NUM_CORES=1 flow/run.sh
build/f1-flow floorplan, report_checks on 2_1_floorplan.odb).

The step registers take no reset, because they are loaded before the filter leaves HOLD and HOLD
does not use them.
