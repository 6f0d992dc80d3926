=====================================================
dco: heavier starving moved the noise to the chain
=====================================================

The first attempt at the phase noise gave the ring switches more length and the vn diode more
area, so that the tails would set the ring's current. Each trial was a copy of the netlist run
through the dcoq trial bench at tt: the four-code probe of boxtick/dco.py, then the estimate of
boxtick/dco_noise.py near 800 MHz (for example `signoff sim build/dcop/v4/trial.toml dcoq
--corner tt --out build/sim/dcop-v4-tt`). The figures are estimates from simulated sensitivities
and device noise.

=======================================================  =============  ===============  ============
trial (run folder build/sim/dcop-NAME-tt)                L(1 MHz)       fine range,      f(0, 1023)
                                                         dBc/Hz         band 0
=======================================================  =============  ===============  ============
v1: vn diode 26 x 2 um, nothing else                     -90.0          14.1 %           1373 MHz
v3: ring, bank, heads, tails and vn/vp chain doubled     -91.9          7.9 %            1561 MHz
v4: v3 with ring nfets 16 x 0.45 um, vn diode 52 x 2 um  -89.0          27.4 %           1164 MHz
=======================================================  =============  ===============  ============

The longer vn diode lowered its own share by only 0.9 dB in v1. At L = 2 um the diode conducts
more for its W/L than the 1 um tails (the kit's nfet has a strong reverse short-channel effect),
so vn fell, the ring became more starved and its sensitivity to a current into vn rose by 3.4 dB.
In v4 the ring's own switches fell to about -99 dBc/Hz, but the fine range in band 0 rose to 27 %
and the tails (-97.0 dBc/Hz), the vn diode (-97.8), XMF (-98.1) and XMMN (-98.9) took the lead.
Every chain term scales with the square of d ln f / d ln I, so a heavily starved ring needs a
chain far quieter than 1 um mirrors at these currents can give. Doubling the whole ring in v3
gained only 1 dB, because the chain's currents and the fixed loads did not scale with it.

The design now keeps the ring lightly starved and buys the fine range back with the DAC's share
of the starve current (doc/notes/dco-phase-noise.rst).
