=========================================================
loop: second-cut ring runs 3 % fast in the transistor run
=========================================================

With the oscillator's second cut merged, the loop bench at tt (`signoff sim signoff/boxtick.toml loop
--corner tt --out build/sim/m-loop-tt`) stopped in its transistor run with "reference edge 12 at
2.5215e-07 s has no feedback edge within 5.000e-09 s". Its settling run had met its rows (12.70 ppm,
5.07 ps), and the same bench at ss met every row but agreement.

The transistor run's DCO ran at a period of 1.210 to 1.220 ns from its first cycle, while its phase
run, with the same band (16), fine code (269), bias and logic, ran at 1.257 ns, 430 ppm off the fitted
table. The two decks differ only in the cancellation path and its loads. Both set xtrtol=7, because the
XSPICE logic would otherwise cut the truncation tolerance to 1. Copies of both decks cut to 10 ns and run
at the default tolerance gave 1.2504 ns (transistor deck) and 1.2504 ns (phase deck). So the second
cut's ring is under-resolved at a truncation tolerance of 7, and the error depends on the time points
that the rest of the deck forces. The first cut's ring did not show this.

The second cut was taken out of the design again (it stays on its branch), because there was no time
to rerun the loop bench at every corner at the tighter tolerance. The fix to try is a truncation
tolerance of 1 in the phase and transistor decks, or a time-step limit on the ring, with the fits'
DCO decks checked at the same setting, and the cost of the transistor run measured again.
