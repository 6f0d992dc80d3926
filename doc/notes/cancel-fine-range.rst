===============================================
cancel: fine range shorter than a coarse step
===============================================

The first fine trim added binary pfet currents to the line diode, 55 % to 100 % of full scale. At tt
its whole range moved the unit delay by 7 ps while a coarse step moved it by 8 to 9.5 ps, so no
fb trim gave tau_f = 104.2 ps for 600 MHz and the calibration cycled between coarse 4 and 5 (probe
runs at tt). Stretching the current range closes the gap but makes the steps at the low-current end
twice those at the other, above 0.5 ps, because the delay goes as one over the current.

The fine bits now switch binary nfet segments into the line diode (base W/L 2, segments 0.065 to
1.03), so the element current falls as 1/(1 + code/31) and each code adds about the same delay. With
the coarse unit retuned, the fine range is 9.7 ps at coarse 0 and 12 ps at coarse 7, against coarse
steps of 5 to 7 ps, and the largest fine step is 0.49 ps.
