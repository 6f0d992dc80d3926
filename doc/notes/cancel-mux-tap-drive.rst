=====================================================
cancel: larger multiplexer gates spread further
=====================================================

The multiplexer paths were sized on a scratch deck that holds the two tap trees, their
output drivers and the detector as load. Each tap node belongs to a delay element driven from
its own source, the taps 100 ps apart as in a line, and the deck reads each tap's delay to ref_d
or fb_d at ss with three mismatch samples (seeds 1 to 3, through a copy of the sign-off
configuration that points at a trial netlist). The table gives the rms over the taps of each
line.

==========================================================  ===========  ===========  =========================
tree                                                        fb (ps)      ref (ps)     run folder (build/sim)
==========================================================  ===========  ===========  =========================
first cut (gates 2 / 1.4 um, inverters 2.5 / 1.7 um)        2.47-3.32    2.27-3.05    canc-mux-base-mc
gates 4 / 3 um, inverters 6 / 4 um, tap nfet 2.8 um         1.10-1.63    1.13-1.64    canc-mux-v1-mc
gates 8 / 6 um, inverters 12 / 8 um, same tap inverter      1.68-2.18    1.82-2.79    canc-mux-v2-mc
two-stage tap buffer, gates 8 / 3 um, inverters 10 / 4 um   1.74-2.93    0.56-1.30    canc-mux-v7-mc
two-stage tap buffer, gates 8 / 6 um, inverters 10 / 8 um   1.34-2.07    0.36-0.95    canc-mux-v8-mc
==========================================================  ===========  ===========  =========================

Doubling the gates and inverters behind the one tap inverter made the spread worse. That
inverter is held small so as not to load the tap node, and it then drives a slow edge into the
larger first gate, whose threshold mismatch turns into delay. A second inverter in each tap
buffer now drives the first gate, and the first stays small.

With the two-stage buffer the fb spread came in groups that follow the tree (taps 16 to 22
against 0 to 15, then 0 to 7 against 8 to 15), and the pattern stayed with each sample when the
pfets were made larger. It shrank by about 30 % when the nfets of the gates and inverters were
doubled, so the nfets set the upper levels. Waveforms of one sample (build/sim/canc-mux-v7w)
showed taps 0 and 16 apart by 1.3 to 1.7 ps at each of the three lowest levels, every level
adding to the same side. Lining ref_d up with fb_d in every period, as in lock, changed none of
these figures (build/sim/canc-mux-v7a-mc).

The cell now carries 9 um gate nfets and 12 um inverter nfets (about 1.5 times the last row
of the table), with 10 um and 12 um pfets.

On the delay-line bench at ss (signoff sim signoff/boxtick.toml dline --corner ss --samples 10
-j 2 --out build/sim/canc-dline-ssmm) the resized tree reads 1.35 ps (fb) and 0.73 ps (ref)
without mismatch, and 1.63 to 2.53 ps (worse line) over the five mismatch samples that
finished, against 2.39 to 6.30 ps for the first cut. The 1.5 ps target is not met, and part of
the bench's figure is a unit-delay trend (dline-path-trend). The block draws 729 to 740 uA at ss
in that run, against 337 uA with the first cut's tree.
