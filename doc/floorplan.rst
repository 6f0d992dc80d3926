=========================================
Boxtick floor plan sketch and wire loads
=========================================

1. Placement
============

The analog blocks sit in one strip beside the logic, with the cancellation path next to the reference
input so that the reference route stays short. The sketch below is the basis of every estimated wire
load in the schematics until a block is drawn.

.. code-block:: text

     ref in                                               clk_out to spine (1 pF)
       |                                                        ^
   +---v------------------------+  +------+  +-----+  +-----+  +--+---+
   | cancel  160 x 40 um        |  | bias |  | dco |  | mmd |  |outbuf|
   | refbuf, lines, muxes, SAFF |  | 20x20|  |60x40|  |30x20|  | 20x20|
   +----------------------------+  +------+  +-----+  +-----+  +------+
                                                      |presc|
                                                      |30x20|
                                                      +-----+
   +----------------------------------------------------------------+
   | logic (placed standard cells), about 200 x 150 um              |
   +----------------------------------------------------------------+

2. Wire load rule
=================

Every net carries 1 fF plus 0.12 fF for each micrometre of estimated route, placed as one capacitor
to ground at the net's driver side. A drawn block drops its internal estimates.

The block-to-block nets below are wired in the analog top level.

.. list-table::
   :header-rows: 1

   * - net
     - route (um)
     - load (fF)
   * - dco out to mmd, prescaler and outbuf
     - 110
     - 14
   * - mmd div to cancel fb
     - 60
     - 8
   * - mmd ld to the logic (clk_ld)
     - 150
     - 19
   * - cancel early and late to the logic
     - 150
     - 19
   * - reference input to cancel ref
     - 200
     - 25
   * - bias nbias and pbias to dco
     - 30
     - 5
   * - bias iref_dl to cancel
     - 80
     - 11
   * - each logic output to its block (band, fine, mod, nr, nf, trims)
     - 150
     - 19
   * - prescaler ph[7:0] to the logic
     - 150
     - 19

Nets inside a block follow the same rule from the block's own sketch, written beside the capacitor
in its schematic.
