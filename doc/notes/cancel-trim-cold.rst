=======================================
cancel: trim too steep at ss and cold
=======================================

At ss with 1.71 V and -40 C the delay-line bench (signoff sim, --corner ss --at temp=-40
--samples 0) read a unit delay of 64.4 ps at code 0 and about 300 ps at code 255. The ref line
then cannot reach the 60.8 ps that 900 MHz needs (trim_miss_900_ps 3.60), the ref trim rests
at code 0, and the 900 MHz residual is 9.57 ps. The whole band of 64 to 110 ps lies in coarse 0
and 1, where one fine step moves the unit delay by 1.56 to 1.73 ps. At 600 MHz the lines still
calibrate (residual 2.04 ps).

The starve current comes from the bias block's constant-gm reference, which falls at cold, and
at the widest trim codes the element's starve device sits near weak inversion, so the delay
grows steeply with diode width. A starve reference that does not fall at cold, or trim
segments sized to keep the starve device in strong inversion over the band, is needed. Neither
is built yet.
