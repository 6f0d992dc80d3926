=====================================================
cancel: unequal select drive stepped the tap groups
=====================================================

The true select of each tree level came straight from the logic through 150 um of route, and its
complement from a small local inverter. A transmission gate's edge couples into its gate through the
channel, and a gate on the weaker line bounces further, so the path through one side of a level was
slower than through the other. A full tap run (tt) showed the multiplexer delay of taps 4 to 7
3 ps above that of taps 0 to 3, with smaller steps at the other levels.

Both polarities of every select now come from equal local drivers (an inverter pair, 2 um and 1 um).
The multiplexer delay of taps 0 to 21 then lies within 0.6 ps. Tap 22 is 2.5 ps slower, because its
level-1 partner is the idle gate that stands for tap 23, and it is used by code 127 alone.
