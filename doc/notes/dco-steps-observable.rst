==============================================
dco: dco_steps reads a node the code no longer moves
==============================================

The DAC step bench sweeps the fine code in a DC run and takes v(xdco.vn) as the level that rises
with the ring's current. In the second cut the fine DAC switches finger groups into the tail nodes
and never passes vn, so vn stays put. `signoff sim signoff/boxtick.toml dco_steps --corner tt
--samples 2 -j 1 --out build/sim/d2-steps-tt` stopped in both samples with "the swept level does
not rise from fine 0 to fine max", and dac_monotonic was not judged.

A level that follows the DAC in a DC run is the current that the three tail nodes sink with the
ring frozen (for example the current of a source holding each tail node at its mean). The bench
is not changed here.
