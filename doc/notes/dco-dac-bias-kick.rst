======================================================
dco: fine code changes disturbed nbias and pbias
======================================================

In the first DAC every unit cell steered its current between vf and vdd, so a cell's drain swung by
1.4 V at each code change. Through the cells' gate-drain capacitance this kicked nbias by 6 mV, and
the bias block's diode, with 20 uA into several pF of DAC gates, recovered with a time constant near
10 ns. The main pfet source had its drain on vn and kicked pbias, and so iref_dl, in the same way.
A step from fine 0 to 1023 (band 10, tt) left a frequency tail of several hundred ppm that took over
30 ns to die away.

The cells now steer between vf and a dump diode vd held near the same voltage, each unit cell is
cascoded, and every device whose drain moves with the code takes its gate from the DCO's own diode nm.
In the same step nbias and pbias now move by less than 0.03 mV and iref_dl does not move.
