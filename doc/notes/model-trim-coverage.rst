=====================================================
model: 600 MHz at ff carries 40 ps of residue jitter
=====================================================

On the ff development fits the model's worst fractional channel is 12 + 64/65536 (600 MHz), with
40 ps of cancellation residue in the integrated jitter (41 ps in all) and a fractional spur of
-23 dBc, against the specification's 15 ps and -32 dBc. The fb line's trim ends there at 95.8 ps,
short of the T_v/16 = 104.2 ps that 600 MHz needs, so every q step leaves 8.3 ps and the residue
carries up to 133 ps. The development table for ff is the tt table scaled by 0.88, which ends near the
last landing's ff figure (the fb trim at its end at 97.6 ps for 600 MHz), a miss that the pending rows
span and residual_bound already record.

Fix: the faster base element and wider trim range that the architecture asks of the cancel block
(tau_f 66 to 110 ps at every corner). The model needs no change: it picks each channel's trims
from the fitted table, so the channel sweep shows the miss until the fitted table reaches T_v/16.
