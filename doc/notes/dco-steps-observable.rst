==============================================
dco: dco_steps reads a node the code no longer moves
==============================================

The DAC step bench sweeps the fine code in a DC run and took v(xdco.vn) as the level that rises
with the ring's current. In the second cut the fine DAC switches finger groups into the tail nodes
and never passes vn, so vn stays put. `signoff sim signoff/boxtick.toml dco_steps --corner tt
--samples 2 -j 1 --out build/sim/d2-steps-tt` stopped in both samples with "the swept level does
not rise from fine 0 to fine max", and dac_monotonic was not judged.

The bench now holds each tail node at 40 mV (about its mean in operation) and every ring node at
ground, so that the ring nfets are off, and reads the current that the three held tails sink. That
current is the fixed tails' and the DAC fingers' alone, and it follows every finger, so mismatch
samples judge the DAC itself. Two mismatch samples at each corner (`signoff sim
signoff/boxtick.toml dco_steps --corner C --samples 2 -j 1 --out build/sim/s7-steps-C`) gave the
figures below (lsb of the local slope).

======  ==============  ==============  ==============  ===============  ==============
corner  least carry     least unit      largest unit    span of the      minutes a
        step            carry           carry           current (mA)     sample
======  ==============  ==============  ==============  ===============  ==============
tt      1.52, 1.79      1.85, 2.56      3.44, 4.34      1.29, 1.31       0.8, 1.1
ss      1.60, 1.81      1.97, 2.62      3.29, 4.10      0.97, 0.98       0.6, 0.3
ff      1.43, 1.69      1.69, 2.49      3.59, 4.60      1.70, 1.72       3.8, 3.4
======  ==============  ==============  ==============  ===============  ==============

The runs at tt and ss used reltol 1e-7 and abstol 1e-13, and a first run at ff with those ran one
sample for over 10 minutes before it was stopped. The bench went back to reltol 1e-6 and abstol
1e-15 (2 nA on 2 mA, under 0.2 % of an lsb), with which the run at ff above was made. At ff plain Newton still fails at every code
and each falls back to gmin stepping (doc/notes/dco-steps-run-time.rst), so a sample takes about
five times the bench's budget of 0.7 core-minutes.
