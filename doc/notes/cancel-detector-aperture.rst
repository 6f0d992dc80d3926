================================================
cancel: detector against mid-rail decided late
================================================

The StrongARM latch first compared fb_d with a mid-rail level from a resistor divider. Its tail only
conducts some 30 ps after ref_d crosses mid-rail, and while the latch is still resolving, a rising
fb_d overturns a decision that the mid-rail side had started. Single decisions at tt with fb_d moved
against ref_d gave early for every step from -100 ps to +98 ps.

The latch now compares a slow copy of fb_d with an equal copy of ref_d (an inverter pair each, about
100 ps ramps), while both are still rising. The decision then turns where the two edges cross,
whatever the latch's own delay: at tt it turns at fb_d 3.4 ps ahead of ref_d, and an early decision
reaches the early output 360 to 500 ps after ref_d.
