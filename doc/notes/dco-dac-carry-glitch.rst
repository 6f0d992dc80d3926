===============================================
dco: one long period at an msb carry
===============================================

In the settling run at tt (band 16, fine stepped between 496 and 528 every 20 ns through buf_2
cells), the step from 528 to 496 made one period 7.6 ps longer than the new settled period, more
than the whole step. The opposite step was clean. The ring switch of each cell was driven straight
from the fine input and the dump switch through the cell's inverter. At a carry, the cells turning
on shared their current with the dump while the cells turning off had already left the ring.

The ring switch is now driven through a second inverter, so that it switches after the dump switch.
The same run then showed an overshoot of 4 to 20 % of the step, settled within 3 ns. This costs 20
devices.
