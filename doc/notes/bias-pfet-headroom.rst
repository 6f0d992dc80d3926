=================================================
bias: core pfets in triode with pbias at 0.15 V
=================================================

In the first DC run of the beta multiplier (tt, pfets of W/L 4/2, nfet diode 2/2), pbias settled at
0.15 V and XMN2 sat in triode with 80 mV across it, so the core ran at a wrong point with 26 uA. The
kit's pfet_01v8 has a threshold near 0.95 V at these sizes, and a 4/2 device needs more than 1.6 V of
gate drive for 20 uA.

The core pfets are now 20/1 in two fingers and the nfet diode is 4/1. pbias sits at 0.63 V, and the
core carries 20.2 uA at tt and 20.5 uA at ss and ff (operating point of the bias alone).
