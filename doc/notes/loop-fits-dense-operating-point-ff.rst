=====================================================
loop: dense fit stuck in its operating point at ff
=====================================================

On the second-cut DCO the loop bench at ff (`signoff sim signoff/boxtick.toml loop --corner ff --out
build/sim/m-loop-ff`) sat in its dense fit, the DCO with the mmd, for over 15 minutes before it was
stopped. The deck took the common transient option gminsteps=0, which goes to source stepping at once.
With the mmd on the second cut source stepping fails at ff, and the pseudo-transient search that follows
does not end (the divider bench met the same, doc/notes/dco-divider-operating-point-ff.rst).

The same deck without the option, run alone, failed dynamic gmin stepping and converged with true gmin
stepping within 90 s. The fits' decks with the mmd now keep the simulator's own search. The phase deck
of the transistor run, which also holds the mmd but runs on KLU, found its operating point at ff by
source stepping in about a second with the second cut's netlist, so it keeps the option.
