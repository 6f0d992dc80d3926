================================================
flow: logic power at the default activity
================================================

The flow's report_power reads 58.7 mW at the slow corner and 86.4 mW at the fast corner after
global route (5_global_route.rpt of the run flow/run.sh build/flow), against the 1.5 mW that the
power budget gives the logic. Combinational switching is 88 % of it. The flow has no activity
file, so OpenSTA applies its default input activity and propagates it through the wide adders and
products of the FLL and the loop filter at the full clock rates (clk_ld at 75 MHz). In operation
most of those paths hold still between the FLL's counts and the loop's gear changes.

The bench prints the larger corner as power_mw, and that figure is not the logic's power in
operation. An estimate needs the activity of a settling run (read_vcd or read_saif from the logic
bench) and the typical Liberty. Neither is in the flow yet.
