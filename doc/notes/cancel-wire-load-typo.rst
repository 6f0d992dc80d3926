========================================================
cancel: two wire loads of the fb multiplexer not in place
========================================================

The loop's transistor run at tt printed two ngspice warnings, ``'c.xtop.xcan.cwfm1_10fm1_10 0
xtop.xcan.2.8f' is not a valid capacitor instance line, ignored``. In ``circuits/cancel.spice``
the names of the wire loads on the first-level outputs fm1_10 and fm1_11 of the fb multiplexer ran
into their net names, so ngspice read the net name as part of the device name and dropped the two
2.8 fF loads. Every bench of the cancellation path since the repeated multiplexer cell was drawn
simulated the taps behind those two outputs about 2.8 fF lighter than the others.

Fix: the names are split from the nets (``Cwfm1_10 fm1_10 vss 2.8f``). The benches' ngspice
runner read only errors, so the fault showed in the logs alone. It now takes a dropped device line
as an error (``spice.ERROR``), and the dline, model and loop benches carry the two loads from the
next CI run on.
