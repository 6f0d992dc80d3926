=================================================================
loop: the bench fitted for 9 minutes before it found scipy missing
=================================================================

1. What failed
==============

``make`` on a fresh machine stopped after 9 minutes in the loop bench: the fits ran their ngspice
runs first, and only then did the bench import ``boxtick.model``, whose figures need scipy, which
was not installed (R32). The bench also dropped the agreement figure with no more than a message when
the model's step response could not be imported or refused its fits.

2. Fix
======

- The bench imports numpy, scipy and every ``boxtick`` module it uses before it reads its
  environment, and a missing package ends it at once with exit 1 and a line that names the package
  and the install step (``make install``).
- The fits import the phase-noise estimate at the top as well, so a model bench without it fails
  before its first run instead of leaving the noise out.
- A step response that the model refuses fails the bench with the model's reason.
- The bench and its scripts keep no time limits of their own (the 50-minute limit of one ngspice run
  and the rehearsal's 300 s are gone). The bench's minutes in the sign-off configuration are its only
  limit.

``tests/test_loop_bench.py`` runs the bench with scipy or numpy made missing and checks that it stops
within seconds, before it reads its environment.
