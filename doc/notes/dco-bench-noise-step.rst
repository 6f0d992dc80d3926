================================================
dco: noise estimate outside the dco bench
================================================

On the second cut the dco bench passed the band's envelope to the phase-noise estimate as a fifth
argument, which the estimate no longer takes, so every run would have stopped with a TypeError
after its sweeps. The estimate alone also runs longer than the bench's budget of 6 core-minutes:
the kick run and its unkicked twin took about 4 minutes each at tt (run folder
build/sim/d2-noise-tt), before the frozen-state noise runs.

The dco bench now stops after the band sweep, the fine step and the settling deck, and prints the
DCO's power beside its current. A run took 5.0 to 8.1 core-minutes
(doc/notes/dco-bench-envelope-second-cut.rst). The phase-noise figures (wander_ppm, l_100k_dbc,
l_1m_dbc) come from tools/dco_second_cut.py (part noise), as do band_settle_ppm, the carry
figures, the slope figures and the drift figures. The noise and slope runs are recorded in
doc/notes/dco-noise-second-cut.rst and doc/notes/dco-fine-gain-ss.rst. The band change, carry and
drift parts were not run on the L 1.25 um sizing.
