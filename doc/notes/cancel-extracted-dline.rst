====================================================
cancel: delay-line bench on the extracted block, tt
====================================================

The delay-line bench was run on the extracted cancellation path at tt without mismatch
(``signoff sim layout/cancel.toml dline --corner tt --samples 0 -j 1``), with the bias block as a
schematic fixture of the bench. The first run, with the bench as it stood before its resets ran
at the default truncation tolerance, stopped at the bench's 45-minute limit inside the 600 MHz
calibration and printed no row figure. The run with the present bench (build/sim/s7-dline-x-tt)
finished in 17.0 minutes at a machine load of about 9.

1. Findings
===========

The figures are listed below against the schematic's run of the same bench at tt
(build/sim/s7-dline-tt), made the same hour.

=====================================  ======================  ======================
figure                                 extracted               schematic
=====================================  ======================  ======================
bench minutes                          17.0                    8.8
run through the multiplexers, minutes  11.1                    6.6
its time points                        10,583                  14,658
ms a time point                        63                      27
probes, count and mean s               15, 24                  13, 10
tau_r at code 0 and 255 (ps)           54.1 and 145.6          47.6 and 124.3
tau_f at code 0 and 255 (ps)           53.8 and 149.1          47.6 and 126.5
600 MHz rest codes                     trim_r 2/10, trim_f 3/8 trim_r 3/11, trim_f 4/19
span_ns                                1.742                   1.746
residual_ps                            3.07                    1.34
residual_ratio                         0.969                   0.626
trim_miss_600_ps and trim_miss_900_ps  0 and 0                 0 and 0
fine_over_coarse_ps                    4.05                    2.53
fine_step_ps                           0.759                   0.672
extra_edges                            0                       0
mux_spread_ps (fb, ref)                6.14, 1.82              1.12, 1.04
element_sigma_pct                      1.22                    1.03
supply_ua                              784                     737
=====================================  ======================  ======================

The unit delay is about 14 % longer than on the schematic at every code, so the range moves up
and the fastest code is 54 ps at tt. Every row figure that the bench prints is met at tt except
the fine step (0.759 ps, against 0.5 ps, an open row on the schematic too) and the multiplexer
spread, whose row is judged at ss with mismatch.

The first run through the multiplexers, at trim_r 1/30 and trim_f 2/30, gave a residual of
5.05 ps (5.03 ps in the first extracted run at the same codes). From there the fb line's drive
does not change sign within coarse setting 2, so its rest point moves one coarse step up and to
fine code 16, as the logic does. That code is 4.6 ps above the target, because the extracted
fine range overlaps the coarse step by 4 ps, and the residual there is 20.5 ps. The rest point
then came back to trim_r 2/10 and trim_f 3/8 in three more probes.

The fb multiplexer spread of 6.14 ps is almost all a straight line in the tap number, -0.92 ps a
tap, which leaves 0.86 ps (0.79 ps on the ref line). The unit delay through the multiplexers in
the periodic run is 103.28 ps, against 104.19 ps at the tap nodes in the single-edge probe at the
same codes, 0.9 % faster, where the schematic's runs differ by 0.12 %. The path figure therefore
carries a unit-delay difference between the two kinds of run, which the trims take out, and not
a difference between the drawn paths. The tap, multiplexer and output nets extract equal within
0.1 fF along each line and level. The cause of the larger residual at the rest point was not
traced.

2. What slows it
================

The extracted netlist holds 2,307 capacitors (2,250 fF), 1,684 of them between two signal nets,
against about 100 estimated wire loads in the schematic. The coupling terms fill the matrix, and
each time point costs 2.3 times as much as on the schematic. The run through the multiplexers
takes fewer time points than the schematic's, so its time grows less than that. The tap node
(the element's n1 with the tap buffer's input riser) extracts at 4.6 fF against the element's
1.2 fF estimate, and the element's out at 2.7 fF against 1.6 fF, which accounts for the slower
unit delay. The 600 MHz calibration spent four rest probes where the schematic spent one,
because of the coarse move described above.

3. Open
=======

- The bench reads its path spread from two kinds of run. On the extracted block that puts a
  0.9 % unit-delay difference into mux_spread_ps, six times the schematic's. The tap nodes should
  be read in the periodic run itself.
- The residual row at ss with 10 samples was not run on the extracted block. At ss the fastest
  code lies about 14 % above the schematic's 58 ps, above the 60.8 ps (7T/128) that a 900 MHz
  channel needs, which fails the calibration of channels near 900 MHz there, and with it the
  residual row at ss on the extracted block.

Where the configuration stands
==============================

The analog configuration is kept as layout/cancel.toml and runs as ``make layout-check`` (DRC, LVS
and extraction, about 20 s). It stays out of signoff/, which CI runs whole, because its locked row
runs the delay-line bench on the extracted block at ss for ten mismatch samples. At about twice
the schematic's cost that is some 120 core-minutes, more than CI's budget leaves beside the other
benches.
