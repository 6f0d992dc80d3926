===============================================================
model: no TRACK setting holds lock on the fitted DCO noise at ff
===============================================================

The model bench stops at tt and ff because the loop slips cycles on the fitted DCO noise
(model-dco-noise-slips.rst). This note records a sweep of the two TRACK settings that a bang-bang
loop has, the proportional step beta_P and the integral's share K_I/K_P, on the fits of the sign-off
run of CI at 94b7843 (schematic). The fits are kept in tests/cases/sweep/ (written by
tools/copy_fits.py, which says so in each file), and the run is::

    python3 tools/model_sweep.py -j 3 tests/cases/sweep/fits_tt.json tests/cases/sweep/fits_ss.json \
        tests/cases/sweep/fits_ff.json

Its whole output is doc/runs/model_sweep.txt. Each setting runs the integer channel 16 + 0 and the
fitted channel 15 + 59000/65536, seed 1: 8,192 cycles of TRACK after 1,024 for missed reference
edges, the linearised loop of boxtick.model_figures.analyse where no edge was missed, and the
time-domain output jitter over 131,072 cycles (2.6 ms), which is the figure of the jitter row.

The following table gives the settings that come nearest the rows. A jitter in nanoseconds means
that the loop slipped within the 131,072 cycles.

======  ======  =======  ================  ===========  =========  =========
corner  beta_P  K_I/K_P  channel           bw (MHz)     peak (dB)  jitter
======  ======  =======  ================  ===========  =========  =========
tt      50      1/128    16 + 0            slips        slips      8.0 ns
tt      100     1/32     15 + 59000        1.79         1.47       11.7 ps
tt      100     1/32     16 + 0            0.81         2.44       15.6 ns
tt      100     1/16     15 + 59000        4.14         2.15       10.4 ps
tt      100     1/16     16 + 0            1.07         4.06       27.2 ps
ss      50      1/128    15 + 59000        0.39         1.13       85.1 ps
ss      100     1/32     15 + 59000        1.48         1.62       10.1 ps
ss      100     1/32     16 + 0            0.90         2.25       18.5 ps
ff      100     1/16     15 + 59000        1.39         3.47       35.0 ps
ff      100     1/16     16 + 0            2.19         2.73       28.4 ns
ff      100     1/32     15 + 59000        1.08         2.01       40.7 ns
======  ======  =======  ================  ===========  =========  =========

At ff no setting of the sweep holds both channels for 2.6 ms. A faster integral keeps the loop
from slipping in 8,192 cycles but raises the peaking above 2 dB, and a larger step raises the
bandwidth above 1.2 MHz. The loop is slew-limited. Between 10 kHz and 1 MHz the fitted DCO wanders
by 102, 69 and 199 ppm rms of frequency at tt, ss and ff (from the fits' time-error spectrum; L(100
kHz) is -61.9 dBc/Hz at tt, falling some 32 dB a decade), as much as or more than the 50 to 100 ppm
that one decision corrects. The bias core leads below 200 kHz at tt and
ff (-63.4 and -56.4 dBc/Hz at 100 kHz), the starve mirrors and the ring near 1 MHz.

The same sweep with the bias core's share lowered by 20 dB in the fits (a what-if of a larger core
and a lower filter corner, not a circuit) still misses: at beta_P 100 and 1/32 the tt channels give
1.96 and 0.96 MHz, 1.40 and 2.15 dB, and ff's integer channel slips at 50 and 75 ppm with 1/128.

Fix: none found in the loop. The loop stays at beta_P 50 ppm and K_I/K_P 1/128, where the
transistor runs of the loop bench were met. The rows bandwidth, peaking, jitter, spur and
cold_start need a DCO whose frequency noise below 1 MHz lies well below the loop's step, that is
about 15 dB less flicker from the bias core, the starve mirrors and the ring together. This is the
third recorded attempt on these rows, after the wider ring (dco-phase-noise.rst) and the beta_P
sweep (model-dco-noise-slips.rst).

The sweep's script has since changed: each setting now runs ``analyse`` with the K_P regulator
on, from beta_P as its start, and a run stops at its first slip, so its lines no longer hold the
missed-edge count of doc/runs/model_sweep.txt.
