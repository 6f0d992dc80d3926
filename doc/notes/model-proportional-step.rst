=====================================================================
model: a 30 ppm proportional step leaves the bandwidth near 0.2 MHz
=====================================================================

With beta_P at its start value of 30 ppm, the loop model put the tracking bandwidth at tt between
0.15 and 0.25 MHz on the integer and fractional channels, under the 0.4 MHz of the specification's
row, and the integrated jitter at 15 to 24 ps. The run used development fits whose DCO noise is the
architecture's design target (L(1 MHz) near -98 dBc/Hz at 795 MHz with a flicker corner near
300 kHz), because the fitted noise estimate did not exist yet.

A 30 ppm step moves the feedback edge by 0.6 ps a reference cycle, while the DCO wanders by about
1.5 ps a cycle. The loop cannot follow, the time error at the detector grows to 20 to 40 ps rms, and
K_bb = sqrt(2/pi)/sigma_t falls with it. The bandwidth therefore rises much faster than beta_P. In a
sweep at tt (K_bb from the rms time error) it was 0.34 to 0.52 MHz at 40 ppm, 0.61 to 0.91 MHz at
50 ppm and 1.1 to 1.4 MHz at 60 ppm.

Fix: beta_P is 50 ppm (``BETA_P_PPM`` in ``boxtick/model_figures.py``), which holds the bandwidth at
0.57 to 0.73 MHz on the integer and the worst fractional channel at tt, ss and ff of the development
fits (``doc/runs/model_tt.txt`` and its neighbours). The logic's K_P must follow, so the FLL's beta
input and the loop bench's preset move from 30 to 50 ppm.

The margin is thin. With every DCO noise source moved by 3 dB at tt and beta_P held at 50 ppm, the
bandwidth read 0.96 and 1.34 MHz at -3 dB and 0.36 and 0.53 MHz at +3 dB (integer and fitted
channel). The lag-2/lag-1 regulation of the architecture is in the model as an option
(``LagRegulator`` in ``boxtick/model_logic.py``, target ratio 0.86, 1,024-cycle windows, K_P moved by a
sixteenth). Over the same 6 dB it held the integer channel at 0.56 to 0.67 MHz, but across channels
it read 0.41 to 1.11 MHz, because the fitted channel's residue is not white and moves the ratio. The
logic therefore keeps a fixed beta_P, and it must be checked again on each corner's fitted noise
estimate.
