==============================================
loop: the transistor loop runs far past budget
==============================================

The architecture budgets 20 minutes a corner for the loop bench: 100 reference cycles on about 700
devices. The first runs at tt through ``signoff sim signoff/boxtick.toml loop --corner tt`` did not
finish within the bench's 45-minute limit.

Three causes were measured on cut-down copies of the same deck (``.options acct`` and ``rusage``):

* The deck holds about 1,180 MOSFETs, not 700: cancel 605, mmd 165, dco 115, prescaler 92, bias 13,
  outbuf 8, and 43 kit buffers between the logic and the blocks. Each Newton iteration costs about
  2.4 ms of device evaluation, and a time point takes about four iterations.
* ngspice cuts the truncation tolerance from 7 to 1 as soon as an XSPICE device is present (the
  d_cosim logic and its bridges). On a 20 ns segment that gave 2,760 accepted and 1,197 rejected
  points against 1,192 and 198 with the tolerance kept at 7, three times the run time. The loop decks
  now set ``xtrtol=7`` in their control section. DCO edges then drift by about 0.5 ps a cycle against
  the tighter setting, a numerical frequency offset of about 400 ppm that the in-situ frequency
  measurement of the open-loop run absorbs.
* Expanding the kit's parameterised device subcircuits takes about 40 s per run, before the
  transient starts.

With the tolerance fixed, a 150 ns segment still ran at more than 2 s a nanosecond with other jobs on
the machine, so the 2.2 us run needs well over an hour at tt. Loosening reltol to 2e-3 cut the Newton iterations by about
15 %, KLU and device bypass saved nothing, and a 50 ps step limit traded accepted points for rejected
ones.

Fix: none within this deck. The specification's two-run form takes its place at every corner: the
settling run with behavioural oscillator and dividers fitted to their benches at that corner, and ten
reference cycles on transistors alone, started in lock. Until then the rows that the loop bench serves
stay in ``signoff/pending``.
