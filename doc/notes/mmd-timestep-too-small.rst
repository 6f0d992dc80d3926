=============================================
mmd: stand-in run stopped, timestep too small
=============================================

A stand-in run of the mmd at tt with a 2.5 GHz input stopped at 62.6 ns with "Timestep too small",
and ngspice named a supply branch that does not bear on the divider. The failure repeated with a
smaller step limit, with a changed absolute tolerance and with a constant modulus, and the waveforms
up to that point show nothing unusual. With the charge tolerance lowered (chgtol = 1e-15) the run
completes. The dynamic nodes of the TSPC flops hold only a few femtocoulombs, close to the default
tolerance of 10 fC, so the divider benches set chgtol = 1e-15. A value of 1e-16 also works but adds
about 40 % more time points.
