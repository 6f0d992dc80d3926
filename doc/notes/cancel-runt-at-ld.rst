==========================================
cancel: fb line still emptying at ld
==========================================

In the first cut the fb line followed div, so it began to empty two DCO periods after the fb
edge, and at ss each element passed the falling edge in 413 ps. Tap 22 fell 10.5 ns after fb,
later than the ld strobe (7.2 ns at 600 MHz), and a select that moved at ld put a 220 ps runt on
fb_d in normal operation.

Faster reset devices were tried first. With a 1 um n1 pull-down and a 1.8 um output pull-up in
each element, a run at ss with the 600 MHz div width and ld time (fb trim 4/22, four periods
through taps 0 and 22) still had tap 22 falling 7.70 ns after the fb edge against ld at 7.17 ns,
and fb_d rose twice in two of the four periods. Doubling those devices again moved the fastest
unit delay at ss from 58 to 66 ps, outside the band that the trims must cover.

The fb input is now a set-dominant latch (an AOI gate and an inverter). div sets it, and it holds
while ref_buf is high, so the fb line stays full until ref falls, about 10 ns after the reference
edge. At ld both lines are full whatever the code, and the selects move between taps that are
all high. In lock, ref rises within one DCO period after div, inside the two-period div pulse,
which the hold relies on. The lines then have from the fall of ref to the next div, at least
8 ns, to empty. The same ss run with the 900 MHz div width and ld time gave exactly one rise of
ref_d and of fb_d in each period, and the delay-line bench counts these edges at every corner
(figure extra_edges).
