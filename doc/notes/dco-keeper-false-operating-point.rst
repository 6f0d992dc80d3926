=====================================================
dco: xhigh_po keepers gave a false operating point
=====================================================

The first band keepers tied each bottom plate to its ring node through a
sky130_fd_pr__res_xhigh_po_0p35 of about 10 ns against the plate. In the carry deck of
tools/dco_second_cut.py at tt (band 21, run folder build/sim/d2-carry-tt) the ring never started.
The initial transient solution held k52 at 171.5 V, k12 and k32 at -0.50 V and n2 at -1.09 V, and
the transient stayed there. The body of xhigh_po is a resistor whose value follows the voltage
across it, which ngspice builds as a behavioural source, and the operating point found a branch
of it far outside the rails. The four-code probe at band 0 and 63 had started normally.

The keepers are now res_high_po_0p35 of about 2 ns against the plate (a 5.4 times shorter
resistor for its value would be needed with xhigh_po). A shorter keeper keeps the resistor's
own capacitance at the plate small, but draws current from the ring node into a grounded plate,
so each keeper passes a transmission gate that opens while its band bit is high.
