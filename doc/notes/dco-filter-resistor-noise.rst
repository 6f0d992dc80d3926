===============================================
dco: xhigh_po resistor shows no thermal noise
===============================================

The first bias filter used sky130_fd_pr__res_xhigh_po_0p35 (2 kohm a square). In a .noise run of
bias and dco at tt its body resistor listed no generator: the kit writes that body as a resistor
whose value depends on node voltages, which ngspice turns into a behavioural source, and a
behavioural source is silent in .noise. Only the two head resistors appeared.

The filter now uses sky130_fd_pr__res_high_po_0p35, whose body is a plain resistor, so the filter's
thermal noise enters the phase-noise estimate.
