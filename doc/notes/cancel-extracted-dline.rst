====================================================
cancel: delay-line bench on the extracted block, tt
====================================================

The delay-line bench was run once on the extracted cancellation path at tt without mismatch
(signoff sim layout/cancel.toml dline --corner tt --samples 0 -j 1), with the bias block as a
schematic fixture of the bench. It stopped at the bench's 45-minute limit inside the 600 MHz
calibration, so no row figure was printed. The schematic's run of the same bench at tt took
27 minutes.

1. Findings
===========

The figures below were logged before the time-out. The schematic column is the run of the same
bench on circuits/cancel.spice.

.. list-table::
   :header-rows: 1

   * - figure
     - extracted
     - schematic
   * - tau_r at code 0 and 255 (ps)
     - 54.1 and 145.6
     - 47.6 and 124.3
   * - tau_f at code 0 and 255 (ps)
     - 53.8 and 149.1
     - 47.6 and 126.4
   * - codes for 600 MHz, first rest point
     - trim_r 1/30, trim_f 2/30
     - trim_r 3/10, trim_f 4/20
   * - residual at that rest point (ps)
     - 5.03, 1.47 steps from rest
     - 1.52, 0.96 steps from rest
   * - extra edges
     - 0
     - 0
   * - run through the multiplexers (minutes)
     - 33
     - 14

The unit delay is about 14 % longer than on the schematic at every code, so the range moves up
and the fastest code is 54 ps at tt. The next probe after the first rest point moved trim_f
to 3/16, where the logged residual was 20.8 ps, 62 steps from rest.

2. Cause
========

The extracted netlist holds 2,307 capacitors (2,250 fF), 1,684 of them between two signal nets,
against about 100 estimated wire loads in the schematic. The coupling terms fill the matrix, and
each transient runs about 2.3 times as long as on the schematic. The tap node (the element's n1
with the tap buffer's input riser) extracts at 4.6 fF against the element's 1.2 fF estimate, and
the element's out at 2.7 fF against 1.6 fF, which accounts for the slower unit delay. The tap, multiplexer and output nets extract equal within 0.1 fF along each
line and level, so the 5 ps residual is not a difference between paths of the drawn tree. Its
cause, and the jump at the next probe, were not traced.

3. Open
=======

The bench needs a longer time limit, or fewer runs through the multiplexers, before it can
finish on the extracted block. The residual row at ss with 10 samples was not run. At ss the
fastest code will be about 14 % above the schematic's 58 ps, which threatens the 900 MHz
channel's calibration there.

Where the configuration stands
==============================

The analog configuration is kept as layout/cancel.toml and runs as ``make layout-check`` (DRC, LVS
and extraction, about 20 s). It stays out of signoff/, which CI runs whole, because its locked row
runs the delay-line bench on the extracted block at ss for ten mismatch samples: at about 2.3 times
the schematic's cost that is some 150 to 230 core-minutes, more than CI's whole budget left beside the
other benches.
