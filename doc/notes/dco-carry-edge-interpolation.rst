=================================================
dco: 50 steps a cycle misread carry settling
=================================================

The carry figures of tools/dco_second_cut.py compare a run with one code change against its twin
without it. At 50 time steps a cycle (a fixed step of 22.7 ps at tt) the twin's periods alone
moved by 0.3 ps in a pattern that repeated about every 26 ns: the step beats with the period,
and linear interpolation of the output's fast edge errs by a varying amount. Once the run's
period differs from the twin's, the two patterns drift apart, and the difference read as a
settling time of 21 to 23 ns against a 0.2 ps band (run folder build/sim/d2-carry3-tt).

The carry runs now take 200 steps a cycle. The twin's periods then hold within 0.01 ps, and the
bit-5 carry at tt settles within 0.5 ns with 0.72 ps of extra phase (run folder
build/sim/d2-carry4-tt).
