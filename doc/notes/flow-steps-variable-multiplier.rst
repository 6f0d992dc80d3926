=======================================================
flow: the filter's step table synthesised as multiplier
=======================================================

The first restructured filter registered its step constants (kp_i times a gear's factor) from
gear_steps(kp_i, gear_d), with the gear of the next state as the argument. Synthesis kept the gear
mux ahead of the product, so the factor was a signal and a 12 by 32 bit multiplier sat between the
shift decision and steps_q. Before placement steps_q missed setup by 10.03 ns at the slow corner
(NUM_CORES=1 flow/run.sh build/f1-flow floorplan, then report_checks on 2_1_floorplan.odb).

The constants are now formed for each gear with constant factors and only then picked by the gear,
and each factor is written as a sum of signed powers of two, so that a step is one carry-save tree
and one carry chain.
