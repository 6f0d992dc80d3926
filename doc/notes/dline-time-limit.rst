===========================================
dline: bench stopped at the 30-minute limit
===========================================

The delay-line bench was run at ss, tt and ff on the resized multiplexer with about eleven
other simulations sharing the eight cores (signoff sim signoff/boxtick.toml dline --corner
tt,ff -j 1 --out build/sim/canc-dline-ttff, beside the ss mismatch run). At ss it finished in
1,789 s (build/sim/canc-dline-ssmm/spec/dline/ss), 11 s inside the 30 minutes that signoff
allows a run. At tt it was stopped after 30 minutes, in its third coarse-end probe, and
printed no figures. Its log shows the calibrations, with residuals of 1.20 ps at
600 MHz and 1.24 ps at 900 MHz and no extra edges.

The run through the multiplexers took 17 minutes of that time at ss (11 minutes in sample 2).
The bench's own time must come down, or its dline entry needs a longer limit, before it can be
trusted on a loaded machine. A mismatch sample, which leaves out the 900 MHz channel, the
detector and the coarse ends, took 819 to 1,407 s under the same load.
