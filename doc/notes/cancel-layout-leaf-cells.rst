===============================================
cancel: leaf cells of the drawn path, first DRC
===============================================

The six leaf cells of the cancellation path (element, tap buffer, multiplexer cell, output driver,
trim DAC and detector) and both path cells were drawn by layout/cancel.py and checked one at a
time with the sign-off command's drc and lvs groups, from a scratch configuration that lists each
cell against the same GDS. Every leaf now passes the kit's KLayout deck, Magic's full rules and
the LVS match. The faults met on the way, and their fixes, are listed here.

1. Findings
===========

The faults below were met in that order.

.. list-table::
   :header-rows: 1

   * - cell
     - seen
     - cause and fix
   * - every leaf
     - LVS refused the schematic: ideal elements Cw1 and Cw2
     - the estimated wire loads of circuits/cancel.spice are capacitors with no layout. make layout
       writes the LVS schematic build/gds/cancel.spice with the Cw lines dropped.
   * - element
     - npc.2, 0.25 um between the pads of the two n1 gates
     - the p output device moved 0.1 um to the right.
   * - element
     - Magic diff/tap.10, the n-well overlap of the n-tap under 0.18 um at the cell ends
     - each tap strip stops 0.18 um short of its cell's ends; abutting cells leave 0.36 um between
       taps.
   * - mux
     - m1.2, 0.07 um notches beside the via1 on the out column
     - the column that joins the two drain combs is drawn 0.26 um wide, the width of the via landing.
   * - detector
     - licon.5, mcon spacing and diff/tap.9 at the drivers
     - the 2 um p devices of the drivers reached the vdd tap of a 9.3 um row; the row is 10.1 um.
   * - detector
     - m3.6, a lone riser's met3 under 0.24 um2
     - every track is drawn at least 0.8 um long.
   * - path
     - ct.1_b and ct.2 on the vss rail shared by the taps and the first multiplexer level
     - the rail contacts of the 4.8 and 9.6 um pitches overlapped where the two cells' rails met;
       the first level now stands 1.0 um above the taps, as every later level does.
   * - path
     - psdm.1, 0.34 um between the p-tap implants of those two rails
     - the gap between them is filled with psdm.

2. Top cell
============

The top cell places both path cells, the two trims, the input buffers, the bias mirror and the
detector, and joins every row's rails to two met3 spines at the left edge. It passed the drc, lvs
and pex groups of the analog configuration (layout/cancel.toml) at the first run (602 devices and 34 ports matched), so no
fault of its own is listed here.
