=========================================
dco: bench runs near 9 minutes a corner
=========================================

The dco bench took 8 min 46 s at tt and 8 min 25 s at ss on one core, against about 3 minutes
planned. The DCO grew from 127 to 289 kit devices (the thermometer decoder holds 128 and the 15
unit cells 60), and a time step now costs 9 to 20 ms where it cost about 3 ms. At tt the probe took
38 s, the band sweep 4 min 49 s, the fine step 45 s, the settling run 27 s and the phase-noise
estimate about 2 min 30 s.

The band sweep now takes 25 time steps a cycle at the top of each deck's envelope instead of 50,
because its figures (range and overlap) hold margins of several percent, and each deck changes the
fine code once. Device bypass cut a 20 ns test deck at tt from 23.2 s to 18.8 s, but moved ten periods by 0.63 ps
(86 ppm), which is too much for the fine step, so bypass is not used.
The bench is still about three times its budget.
