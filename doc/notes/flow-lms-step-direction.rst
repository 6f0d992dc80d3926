==============================================
flow: the LMS direction merged into the step
==============================================

The trim step was written as code_up ? fine_q + 1 : fine_q - 1. Synthesis shared the two adders
into one whose carry-in and operand take code_up, so the 5-bit increment followed the threshold
test. Before placement u_lms_r.fine_q met setup by only 0.71 ns at the slow corner (NUM_CORES=1
flow/run.sh build/f1-flow floorplan, report_checks on 2_1_floorplan.odb).

Both steps of fine_q and coarse_q are now formed ahead and picked with AND-OR gates, which the
sharing pass leaves alone. u_lms_r.fine_q then had 2.30 ns in the same check. The final RTL,
synthesised again after signal renames only, gives 1.39 ns there, most of it in the fan-out of
offset_q's sign ahead of the adders (flow-setup-datapath.rst).
