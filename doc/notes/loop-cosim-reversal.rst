==================================================
loop: the Icarus shim reports time reversals
==================================================

1. What failed
==============

The first settling runs at tt (``benches/loop.py`` through ``signoff sim``, 40 to 150 ns of the
behavioural DCO and mmd in ``loop_settle``) ended with lines such as::

   Error: time reversal (1.142e-08->1.139624971e-08) in Icarus Shim VPI!
   Instance: alog   Message: XSPICE time is behind vtime:

The shared ngspice runner takes every ``Error`` line as a failed run, so no settling run passed.
Setting the d_cosim parameter ``irreversible=1`` changed nothing.

2. Cause
========

Each report falls on an edge that the Verilog schedules itself (a div or ld edge of the behavioural
divider, 11.42 ns is the first ld). ngspice advanced the co-simulation to that edge, then rejected
the analog time point on its truncation error and stepped back by 2 to 100 ps. Icarus cannot go
back, so the shim reports the reversal and keeps the Verilog's later time. The logic's only analog
input that moves in a cycle is ``early``, which settles within 1 ns of ref_d and is sampled at ld,
4 ns or more later, so the decisions are unaffected. The outputs leave at the Verilog's own edge
times.

3. Fix
======

The loop bench runs its decks through its own runner, which counts these two messages and fails
on every other error, as the shared runner does. The count is printed as
``settle_cosim_reversals`` (and ``transistor_cosim_reversals``, where the logic has no timing of its
own and none are expected).
