=====================================================================
fits: the channel's band from the probe, the tuning map for the model
=====================================================================

1. What was seen
================

The loop bench fitted a 128-window tuning map at every corner (about 4 minutes with its probe; design review, third round, R29)
only to choose the channel's band, and its fits ran the DCO's phase-noise estimate, which no loop
figure reads. The model bench ran the same map in series with the channel's fine table, so its DCO
lane took 15.0 of the fits' 15.0 minutes at tt (loaded machine, model bench at 9e871f3).

.. list-table::
   :header-rows: 1

   * - lane
     - step
     - minutes
   * - lines
     - six trim probes, the lead run, five detector decisions, the ramp run
     - 3.1, 1.4, 5.1, 0.7
   * - DCO
     - probe, map, spread run, dense run with the mmd, phase noise
     - 1.6, 3.6, 3.2, 4.0, 2.5

2. The probe's envelope against the map
=======================================

The probe measures the four corner codes, and the envelope takes 1/f as linear in band between them.
Built from the four corner codes of the tt run's map, its band ends are up to 2.9 % off that map
(1.7 % rms), with steps at bits 4 and 5, so the bank is not 1/f linear in band. A fit of 1/f as
linear in the six bits plus an offset does no better: 3.3 % off on all 64 bands and 3.6 % when
fitted on 8 of them. On those fits the map chooses band 19 for 15 + 59000/65536 and the envelope
band 18, and both hold the channel (fine range at least 16.4 %).

3. The envelope's band alone
============================

The first form chose the band from the envelope and checked only that the band's spread run held the
channel. It chose band 18 at tt and band 9 at ss, one band faster than the map's 19 and 10, which put
the channel at fine code 155 and 76 instead of 220 and 202. At code 76 at ss a 4-code step of the
transistor run moved the DCO's period four times as far as the fitted gain and then relaxed back
through the next change, so one period moved against its code change and lock_sign read 1 (loop
bench at ss); agreement_pct read 192.9 %.

4. Fix
======

- Both benches guess the band from the probe's envelope, then measure fine 0 and fine 1023 of that
  band and two bands either side in one deck (the DAC changes once), and take the band that holds
  the channel nearest its middle code, as a map would. The spread run that follows measures the
  band's whole fine curve, and where the channel lies outside it the neighbour on the channel's side
  is run instead, at most twice, before the fits fail.
- The loop bench keeps the envelope's band ends in bands_hz, with the measured bands and the
  channel's band (from its spread run) replaced, and says so in the fits' notes; only the model's step
  response reads them, and it reads the channel's band alone. It fits no phase noise.
- The model bench keeps the map, because its cold starts search every band. The map takes its windows
  from the same probe (no second probe) and runs in the line lane after the detector, beside the fine
  table and the phase noise.

5. Measured at tt
=================

The model bench at tt through ``signoff sim`` (load 8 to 10 on 8 cores) took 10.1 minutes, against
15.1 minutes before. Its fits spent 19.8 core-minutes against the budget's 5, in two lanes of 9.7
and 10.0 minutes.

.. list-table::
   :header-rows: 1

   * - lane
     - steps and minutes
   * - DCO
     - probe 1.04, spread and dense runs 6.25, phase noise 2.10, detector ramp 0.34
   * - lines
     - line calibration 2.59, detector offset 4.32, tuning map 3.12

The model then stopped within seconds on its known slip (16 + 0 missed 4 reference edges in 8,192
cycles of TRACK on the fitted DCO noise), and the bench failed with that reason.
