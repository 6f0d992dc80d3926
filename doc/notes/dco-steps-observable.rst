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
samples judge the DAC itself. At tt two mismatch samples gave a least carry step of 1.52 and 1.79
lsb, unit carries of 1.85 to 4.34 lsb, and a span of 1.30 mA over the codes (about 1.27 uA a
code).
