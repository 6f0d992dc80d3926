==================================================
dco: held starve bias starts near 0 V
==================================================

The first second-cut netlist held vn and vp on the tail, DAC and head gates (vnq and vpq)
through one nfet each, closed while fast was high and open after it. In a deck with fast low from
the start (the carry deck of tools/dco_second_cut.py at tt, run folder build/sim/d2-carry-tt), the
ring never started: the operating point put vnq at 0.07 V and vpq at 0.06 V, because with the
switch open only junction leakage defines the held nodes. The dco bench's settling and noise decks
hold fast low from the operating point as well, so they would have read a stopped ring.

The switches now sit across two res_high_po resistors of 1.86 Mohm, with about 47 pF (vnq) and
40 pF (vpq) of gate, which gives a corner near 2 kHz that tracks temperature and defines the
operating point. fast still shorts the resistors through BIAS and BAND. The same deck then starts
from vnq and vpq equal to vn and vp.
