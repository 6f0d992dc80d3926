============================================================
model: the DCO runs to its top code in ACQ after ALIGN at tt
============================================================

On the tt fits from the block simulations, with the DCO noise left out, cold starts were run on 15 +
64, 15 + 65472 and 18 seeded random fractions of NINT 15, each at DAC gain 0.8, 1.0 and 1.2. Three
of the 60 ran away in ACQ (15 + 8658 at 0.8 and 1.0, and 15 + 30716 at 1.0), and so did 16 + 19661
at 0.8: the fine word climbed to 32767, the top of the DAC, and the frequency error passed 99,000
ppm.

The detector samples the fb_d pulse with ref_d, so an early decision needs the pulse to be still
high when ref_d rises. The fitted div pulse is 1.30 ns wide, about one DCO period. ALIGN restarts
the mmd on a reference edge but leaves the modulator's accumulator and the line selects running, so
the first feedback edges carry up to one DCO period of line delay that belongs to no phase error
(the accumulator stood at 0.85 to 0.91 of a period in the four runs). ACQ pulls that error in at 16
K_P with an integral step of K_P a cycle and overshoots to the early side by more than the pulse
width. The detector then reads every edge as late, and the loop drives the DCO faster until it
reaches the top code. With the div pulse made four times wider in a copy of the fits, the same four
runs locked within 25.7 to 28.4 us. The logic testbench does not see this, because its plant takes
the div pulse as wide as the ld delay (about 5.4 ns).

Fix: the logic must restart the modulator's accumulator and the line selects with the mmd in ALIGN
(frac_modulator and line_select held in their reset state while mmd_rst is high, or while the loop
is not running). The model shows this as ``residue_reset`` of ``cold_start``. With it none of the 60
runs ran away, and 16 + 19661 locked at 23.4 us. A wider div pulse, or a detector that holds its
decision while fb_d leads by more than the pulse, would also serve.
