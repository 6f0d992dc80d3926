=====================================================================
model: a 30 ppm proportional step leaves the bandwidth under 0.4 MHz
=====================================================================

The registers reset beta_P (GEAR_TRK) to 30 ppm. With the DCO noise at its design target (L(1 MHz)
near -98 dBc/Hz at 795 MHz with a flicker corner near 300 kHz, the development fits) the loop model
puts the tracking bandwidth at 30 ppm between 0.26 and 0.50 MHz over the integer channel and the
fractional channels at tt, ss and ff, mostly under the 0.4 MHz of the specification's row, with up
to 1.6 dB of peaking.

A 30 ppm step moves the feedback edge by 0.6 ps a reference cycle, while the DCO wanders by about
1.5 ps a cycle. The loop cannot follow, the time error at the detector grows, and K_bb =
sqrt(2/pi)/sigma_t falls with it, so the bandwidth rises much faster than beta_P.

The following table gives the bandwidth (K_bb fitted to the measured jitter transfer,
``boxtick.model_figures.analyse``, seed 1) on the integer channel 16 + 0 and on the fractional
channels 15 + 59000, 12 + 32768, 12 + 64 and 17 + 32768.

======  ===================  ===================  ===================
beta_P  tt (MHz)             ss (MHz)             ff (MHz)
======  ===================  ===================  ===================
30      0.31 to 0.50         0.33 to 0.35         0.26 to 0.32
40      0.48 to 0.76         0.50 to 0.52         0.33 to 0.51
50      0.65 to 1.05         0.70 to 0.73         0.37 to 0.73
======  ===================  ===================  ===================

K_P is set, as the FLL sets it, from the gain over +-128 codes about code 512, so a channel whose
lock word sits where the DAC is steeper or flatter runs at a beta_P scaled by the local gain over
that figure. At 50 ppm the integer channel reads 0.69, 0.72 and 0.73 MHz (tt, ss, ff) and the
fractional channels 0.65 to 1.05 MHz at tt, 0.70 to 0.73 MHz at ss and 0.69 to 0.72 MHz at ff away
from 600 MHz, with at most 0.81 dB of peaking. The highest, 1.05 MHz on 15 + 59000 at tt, is the
channel whose lock word lies where the development DAC curve is steepest. The two ff channels at 600
MHz (0.37 and 0.59 MHz) are low because the ff trim range of the development lines ends short of
T_v/16 there, which raises sigma_t to 13 to 21 ps (model: 600 MHz at ff carries 40 ps of residue
jitter).

The logic testbench's plant (tests/cocotb/plant_fits.py) takes a 1/f^2 DCO noise at the same L(1
MHz) and no flicker. On that plant, at N = 16.3 with the landing's block figures, the same analysis
gives 0.45 to 0.47 MHz at 30 ppm and 0.95 to 1.05 MHz at 50 ppm on 16 + 0 and 16 + 19661 at tt, ss
and ff, so the bandwidth depends on the noise at least as much as on beta_P.

Fix: beta_P is 50 ppm (``BETA_P_PPM`` in ``boxtick/model_figures.py``), which keeps the bandwidth
within 0.4 to 1.2 MHz on both noise descriptions, and the register's reset value must be 50. The
fitted tt DAC is far more curved than the development one (247 ppm a code at the bottom, 67 at the
top), which would move the bandwidth by up to a factor of 1.5 with the lock word. The first fitted
noise estimate (tt, L(1 MHz) = -88.9 dBc/Hz) is far from both, and there the loop slips at 50 ppm
(model: the fitted DCO noise makes the loop slip cycles), so beta_P must be derived again once the
DCO meets its noise target. The lag-2 over lag-1 regulation of K_P that stood in the model as an
option has since been replaced by the probe regulator in the model and the logic alike
(model-kp-regulation.rst).
