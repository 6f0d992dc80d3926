=========================================
mmd: first cycle wrong after rst released
=========================================

With rst used directly inside the divider, a stand-in run at tt and 2 GHz gave a first div pulse
three input periods wide and a first cycle of 13 instead of 12. rst fell close to a falling edge of
the input. The end-of-cycle state (e1b) left reset at once, because its precharge node falls through
an unclocked NMOS stack, while the swallow state (b1b) could only leave reset during the next low half
of the clock. The two states therefore left reset on different edges.

rst is now resampled by a TSPC flop on the input clock, and every state leaves reset on the same
edge. The first div edge comes on the second rising input edge after rst falls. If rst falls within
the setup time of the resampling flop, it comes one input period later.
