=====================================================
cancel: a longer starve device collapsed the trims
=====================================================

The element spread at ss with mismatch reached 1.73 % in one of ten samples, and the starve
device of each element (20 um by 0.5 um, W/L 40) was the first suspect. A scratch deck sent one
edge through both lines for each of 16 trim codes (the ends of every coarse setting) and read
the unit delay from tap 0 to the last tap. Drawn four times larger at the same ratio (40 um by
1 um), the element ran at 43.1 ps at code 0 and 50.9 ps at code 255 at tt, against 47.3 to
133 ps before (build/sim/canc-trim-v4-tt). At 28 um by 0.7 um the range at ss was 56.1 to
76.4 ps (build/sim/canc-trim-A-ss), and at 20 um by 1 um with every diode segment halved it was
57.8 to 78.3 ps (build/sim/canc-trim-B-ss). None of them reaches the 104.2 ps that 600 MHz needs.

The likely cause is the short channel of the starve device. At L = 0.5 its threshold sits above
that of the trim diode (L = 1), so the element current falls steeply as the wide codes lower vn,
and that steep fall is what gives the trims their range. A starve device that tracks the diode
loses it. The starve device stays at 20 um by 0.5 um.

The element spread also comes from the input pfet of the next element (6 um by 0.15 um), whose
threshold mismatch of about 9 mV meets the starved ramp of about 6.6 mV/ps at the 600 MHz codes
(1.4 ps, 1.3 % of the unit delay). That pfet cannot grow either without slowing the fastest
element at ss, which is 2.6 ps short of the 60.8 ps limit for 900 MHz.
