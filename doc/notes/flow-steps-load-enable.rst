==========================================================
flow: a load enable on 486 flops on the shift decision
==========================================================

A cut that held the filter's step registers while run_i was high, and loaded them only at a shift,
let Yosys map them as flops with an enable. The enable came from the shift decision, and before
placement one inv_1 drove all 486 enable pins (8.4 ns), because abc does not see the load of the
flops it feeds. pending_q missed setup by 5.04 ns and steps_q by 5.58 ns at the slow corner
(NUM_CORES=1 flow/run.sh build/f1-flow floorplan, report_checks on 2_1_floorplan.odb).

The steps are now formed again from kp_i and the gear on every ld, with no enable, so that the pick
stays inside the logic that abc buffers.
