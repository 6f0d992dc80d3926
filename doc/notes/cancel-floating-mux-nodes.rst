====================================================
cancel: clocked inverters made tap delays remember
====================================================

Clocked inverters at level 1 of the multiplexer give the taps a fixed gate load, but a disabled
clocked inverter leaves the node between its input and enable devices floating. Its charge depends
on the selects of the periods before, and it couples back into the tap through the input device. A
run that stepped the select through 0, 1, 2, 16, 22, 0 and 22 (tt) moved the line delay at tap 16
by up to 2.3 ps from period to period with identical trims.

Level 1 is now a plain inverter per tap followed by a transmission gate, so no node of the tap
buffer floats. The same select sequence then moved tap 16 by less than 0.3 ps.
