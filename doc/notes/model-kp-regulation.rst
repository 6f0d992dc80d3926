=====================================================================
model: the regulated K_P holds the loop gain, not the four bandwidths
=====================================================================

1. Regulator
============

TRACK's K_P is regulated in the model (``KpRegulator`` in boxtick/model_logic.py) and in the logic
(rtl/kp_regulator.sv) alike, and the two agree ld by ld on K_P, the probe and the fine word
(``test_regulator_matches_model`` in tests/test_rtl_units.py, five windows with K_P stepping both
ways and holding). A 17-bit LFSR of the regulator's own moves the word by K_P (s_0 - s_1), a phase
doublet of one proportional step. The decision whose edge carries that probe through s_3 and s_4 is
counted +-1 against them on the cycles where they agree, and the count's mean over a window of 4,096
cycles is 2,048 K_bb K_P c, with c the feedback edge's move in a cycle for one word LSB. That is the
loop gain of one cycle whatever sigma_t is. After each window K_P moves by K_P/32 towards a count of
184 (a loop gain of 0.09, 1.0 MHz and 1.06 dB in the linear loop with K_I = K_P/64), held between
the FLL's K_P / 8 and four times that. A window whose early count lies outside 1,536 to 2,560 leaves
K_P alone, so a slip cannot run it away. The probe costs 0.45 to 0.55 ps rms (``jitter_probe_ps``).

On white FM (the test fits of tests/test_model.py) the regulator's sigma_t and the one fitted to the
jitter transfer agree within 7 %, and with a target loop gain of 0.07 and K_I = K_P/128 (0.71 MHz in
the linear loop) 15 + 59000 and 16 + 0 settled at 0.71 and 0.64 MHz. A synthetic Gaussian time error
with a known probe gives K_bb within 1 % (``test_regulator_recovers_a_known_detector_gain``).

2. What was seen
================

The model was run on the fits of tests/cases/sweep/ with every source of the DCO noise lowered by
one figure per corner, the least that meets the DCO's noise targets (frequency wander at most 30 ppm
rms from 10 kHz to 1 MHz, L(100 kHz) at most -72 and L(1 MHz) at most -99 dBc/Hz). These are
development fits, not bench figures. The cut and the noise left are given below.

======  ========  ============  ==============  ============
corner  cut (dB)  wander (ppm)  L(100 kHz)      L(1 MHz)
======  ========  ============  ==============  ============
tt      10.63     30.0          -72.6           -104.8
ss      7.21      30.0          -72.9           -100.6
ff      16.50     29.8          -72.0           -107.1
======  ========  ============  ==============  ============

``boxtick.model_figures.figures(fits, 1)`` then gave the following, with no slip in any run. The
bandwidths are those of 16 + 0, 15 + 59000, 15 + 64 and 12 + 32768, and K_P is in 1/16 LSB,
from the FLL's value to the regulator's on 16 + 0.

======  =======================  ==========  =========  ===========  =========  =========  ===========
corner  bandwidths (MHz)         spread (%)  peak (dB)  jitter (ps)  spur       lock (us)  K_P
======  =======================  ==========  =========  ===========  =========  =========  ===========
tt      0.52, 0.85, 0.88, 0.62   68          1.73       51.4         -42.5      20.8       187 to 121
ss      0.62, 0.74, 0.81, 0.66   30          1.55       14.4         -42.6      20.2       256 to 202
ff      0.51, 0.76, 0.86, 0.52   70          1.78       67.8         -42.5      22.2       115 to 62
======  =======================  ==========  =========  ===========  =========  =========  ===========

Every bandwidth lies within the specification's 0.4 to 1.2 MHz and every peaking under 2 dB, the
spur and the cold start meet their rows, and the jitter row is met at ss only. The four bandwidths
are not within 15 % of each other, and the time-domain jitter on 12 + 32768 is 51 and 68 ps at tt
and ff, where the linear sum of its sources is 7.1 and 8.1 ps.

3. Cause
========

The regulator holds the small-signal gain that its probe sees, and the channels differ in how much
of the time the loop spends there. 15 + 59000 and 15 + 64 carry the residue's few picoseconds of
deterministic dither at the detector, which makes it nearly linear. 16 + 0 and 12 + 32768 have no
residue left at the detector, so the loop sits in a bang-bang limit cycle of a picosecond or two,
where a small probe sees a high gain, and the DCO's flicker wander drives long excursions that the
proportional step follows only at its slew rate. The rms time difference there is 34 to 48 ps at tt
and ff (11 to 15 ps on the dithered channels), the regulator's sigma_t 5.3 to 6.1 ps, and the jitter
transfer's 9.5 to 10.9 ps. The ratio of the two sigma_t, which sets the bandwidth for a held probe
gain, is 1.6 to 2.1 on those channels and 1.1 to 1.4 on the dithered ones. A smaller or larger
modulation does not remove it: on tt with 0.25, 0.5 and 1 sigma_t of modulation, 16 + 0 read 0.61,
0.52 and 0.47 MHz and 15 + 59000 0.92, 0.85 and 0.76 MHz. A higher target lifts 16 + 0 out of
most excursions (count 260: 0.74 MHz and 14.5 ps of time-domain jitter) but puts 15 + 59000 at
1.25 MHz.

K_I = K_P/128 left the excursions larger still: at tt with a count of 144 the same four channels
read 0.37, 0.53, 0.52 and 0.38 MHz with 62 to 115 ps rms, and 0.49, 0.72, 0.68 and 0.46 MHz with
K_I = K_P/64. TRACK's K_I is therefore K_P/64 in the model and the logic (1.27 dB of linear peaking
at a loop gain of 0.07, against 2.27 dB at K_P/32).

4. Fix
======

None within the regulator. The four channels come together only where the detector sees some
dither on every channel, or where the DCO wanders less than the proportional step of a 0.5 to
1.0 MHz loop (about 20 to 35 ppm here) can follow. Two remedies remain for the design: a
pseudo-random dither of the line selects (a mapper LSB, T_v/128) on channels whose residue does
not spread, or a DCO whose wander from 10 kHz to 1 MHz is well under 30 ppm rms. Each must be shown
by the model at every corner. On the model bench's own fits the excursions were traced to slewing
that the regulator itself drives, and a rule against it was tried (model-kp-slewing.rst).

The runs were made with the following script in the repository's root, the DCO noise cut as in
the table (tests/cases/sweep/ holds the fits)::

    python3 - <<'EOF'
    import json, math
    import numpy as np
    from boxtick import model_figures, model_noise
    for corner in ("tt", "ss", "ff"):
        fits = json.load(open(f"tests/cases/sweep/fits_{corner}.json"))
        noise = fits["dco_noise"]
        offsets, grid = np.log10(noise["offsets_hz"]), np.logspace(4, 6, 2001)
        psd = model_noise.time_psd(fits)(grid)
        wander = math.sqrt(np.trapezoid((2 * math.pi * grid) ** 2 * psd, grid)) * 1e6
        cut = max(20 * math.log10(wander / 30), np.interp(5, offsets, noise["total"]) + 72,
                  np.interp(6, offsets, noise["total"]) + 99, 0)
        noise["sources"] = {k: [x - cut for x in v] for k, v in noise["sources"].items()}
        noise["total"] = [x - cut for x in noise["total"]]
        print(corner, cut, model_figures.figures(fits, 1))
    EOF

Each corner took 3.7 minutes on one core of a loaded machine.
