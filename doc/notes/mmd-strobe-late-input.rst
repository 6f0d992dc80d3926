===========================================
mmd: no ld strobe at 2.5 GHz with tt models
===========================================

After the flops were reordered, a stand-in sweep at tt with a 2.5 GHz input gave no ld strobe at
all. The strobe flop, clocked by a1b, took a2 into a NOR3 in its first stage. a2 settles about
0.85 input period after the clock edge that precedes the sampling edge, which left about 60 ps to
pull the precharge node up through four PMOS in series.

a2b (one inverter earlier) now enters the evaluation stack of the second stage, where it only has to
be settled when a1b rises, and the first stage is a NOR2 of the slow upper-counter states. At ff the
strobe is then correct up to 2.8 GHz. At tt the divider itself counts every modulus up to 2.3 GHz and
fails at 2.5 GHz, above the fastest DCO code at that corner.
