==========================================
dco: fine step below 100 ppm at ss, 125 C
==========================================

The dco bench at ss (1.71 V, 125 C, build/sim/dcoh-dco-ss) gave a fine step of 70.3 ppm a code
in band 12 and a least fine range of 5.16 % (band 0), against the 100 to 260 ppm and 10 % that the
loop's gain measurement and band search were planned for. The band overlap held at 36.8 %. The
same bench gave 129.0 ppm at tt, 255.8 ppm at ff, 70.9 ppm at ff with 1.71 V and 125 C, 53.8 ppm at
ss with res and cap low, and 348.5 ppm at ff with res and cap high, so the step spans more than six
to one over the corners and crossings. The DAC moves the ring's starve current by the same share at
every temperature, but the ring's frequency follows that current far less when hot.

No fix is in this cut. A larger DAC share raises the step at 125 C and raises it further at
-40 C, where the range is already wide, so the spread must be cut at its cause (the bias core's
temperature slope, or a DAC reference that rises with temperature) rather than by the share.
