======================================================
CI: the whole run past its two hours at the ff corner
======================================================

1. What was seen
================

With the loop bench's limit raised to 100 minutes, CI did not finish within its 7,200 s. Its last
lines were sign-off's lock check and the make target being stopped. The rehearsal before that
change (a clean clone at 161d4ec) had taken 104 minutes, 96 of them in ``signoff run``, and in it
the loop bench at ff had been stopped at its 60-minute limit inside the transistor run.

The run folders of that rehearsal show where the time went. Sign-off runs the benches eight at a
time in the order of the rows, so the three loop benches start only after the dco, divider and
dline benches, the ten mismatch samples of the dline bench and the three model benches have taken
their turn, 34 to 36 minutes into the run. Every bench at ff took 1.5 to 3 times as long as at tt
(dline 43 minutes against 21, model 20 against 11).

2. Cause
========

At ff the bias cell's operating point defeats plain Newton, then dynamic and true gmin stepping,
and only source stepping finds it. ngspice tries all of them in turn and does it twice, for the
operating point and again for the transient's initial point. On the loop's transistor deck (a
25 ns run with ``rusage all``) that took 12,448 of 20,926 iterations and about 128 s, where tt
needs a few seconds. Each of the bench's small decks paid the same toll (a dline probe at ff:
64 s, of which about 10 s went to the failed gmin steps). Apart from the operating point the
transient at ff runs at the same rate as at tt, 3.3 to 3.6 s a simulated ns on that deck alone on
the machine.

Parsing the deck and expanding the kit's device subcircuits costs 92 s a run on the loop's deck
(70 s of expansion) and 23 s on a dline probe, at every corner.

3. Fix
======

- Every transient deck sets ``gminsteps=0`` (``spice.TRAN_OPTIONS``), so ngspice goes from plain
  Newton straight to source stepping. On the loop's deck at ff the operating point took 45 s in
  place of about 150 s. At tt and ss plain Newton converges and nothing changes. The dco_steps
  bench's DC sweep keeps gmin stepping: with source stepping at each of its 128 points a sample at
  ff had run 7 minutes unfinished, against 2 to 4 minutes before.
- KLU was tried as well. It cut the transient at tt by a quarter (0.3 ps on the DCO's 40th edge)
  but stalled for over ten minutes in the operating point at ff, with or without gmin stepping,
  so it was left out. With ``gminsteps=0`` in place, the loop's settling, phase and transistor
  decks later found their operating points under KLU at tt, ss and ff within a minute, and those
  decks now use it (see the note on the loop bench's run time).
- The loop bench's limit is 70 minutes and one ngspice run's 50, the model bench's 40, so that a
  stalled run ends the bench inside CI's two hours. The loop bench at ff then took 51.1 minutes
  through ``signoff sim`` on a machine at a load of 5 (fits 12.2, settling run 34.8, transistor run
  35.4, the two runs side by side), so the three loop benches, which start about half an hour into
  ``signoff run``, set its end.
- pytest runs beside ``signoff run`` (``make -j2``), which takes its 4 minutes off the wall time.
- The loop bench lowers its nice value by 5, and its ngspice runs inherit it. Where sign-off's
  eight workers and the loop benches' second lanes oversubscribe the eight cores, the runs that end
  the whole run take the cores first.
- The logic bench runs its cocotb cases in four groups side by side (2.4 minutes in place of 5.4
  through ``signoff sim``). Its planted fault reruns that bench alone after every other check, so
  this shortens the end of the run.
