=========================================
dco: lsb segment larger than one unit
=========================================

A DC sweep of all 1024 fine codes (current into the vf diode, tt) showed each 64-code carry stepping
only 0.2 lsb and the carry into 512 only 0.04 lsb. The lsb segment's unit cell drained into the
splitter at 0.40 V while the cascoded msb cells sat at 0.30 V, and even at L = 8 um that made the
segment 0.8 lsb larger than one unit. The lsb unit now has the same cascode as the others. At ss the
carry into 512 then stepped only 0.15 lsb, because bit 9's eight units (24 uA) passed one minimum
switch. There is now one switch for each unit.

With the kit's mismatch (0.57 % for a unit cell and 8.3 % for a splitter finger, from 40-device
Monte Carlo runs at their bias) the carry into 512 still had a spread of about 1.5 lsb against a
nominal step of one. So the lsb unit is now split into 69 fingers, of which 1, 2, 4, 8, 17 and 34
are steered and 3 are always dumped. The sweep at tt, ss and ff gives carries into bit 4 and bit 5
of 1.7 to 1.9 lsb and carries into a unit cell of 2.8 to 3.0 lsb. DNL lies between -0.1 and +2.0
lsb and INL within 1.9 lsb, and every code raises the current.
