=================================================
logic control: the FLL took 13.7 us, not 10.4 us
=================================================

The FLL measured the DCO gain with two 128-cycle counts on a +-128-code step and then corrected the
fine word after counts of 64, 64 and 256 cycles. Each count waited 8 cycles after its word changed,
because the word crosses into clk_ld through two flops and the fine dither's register, so it reaches
the DAC up to 3.1 ld cycles after it is written, and a count sample reads the DCO 3 cycles late. The
FLL took 687 reference cycles (13.7 us) against the 10.4 us that the start-up budget gives it, and
the band search, with the same 8-cycle settle, another 242. The model entered ACQ 20.31 us after
reset.

The counts themselves were the cost, not the settles. The first correction now comes from the two
gain counts, whose sum is a 256-cycle count at mid-scale, so the first 64-cycle count is gone. It
needs 1/gain first, and the reciprocal now starts at quotient bit 16 (every clamped gain lies above
2^13), so the wait is 18 cycles. The last count is 128 cycles instead of 256. One count in 128 x N
is 651 ppm at N = 12 and 434 ppm at N = 18, inside the 1,000 ppm that ACQ pulls in. On the tt fits
with the DCO noise left out, an exit error added to the FLL's last word moved the slowest time from
ACQ to lock over 12 runs (four channels, three DAC gains) from 2.9 us to 3.5 us at +-1,000 ppm and
3.9 us at -1,500 ppm. The band search settles for 6 cycles, which cover the count's 3-cycle lag and
at most 1.9 cycles before the model's DCO takes a new bank. The settle and count steps of both
blocks are one module, rtl/count_window.sv.

The 8-cycle settle of the fine word stays. ld runs free of the reference in BAND and FLL, so no
count can start on a known ld edge, and a word reaches the DAC between about 2 and 3.6 cycles after
it is written (3.6 with the DAC's settling time in the model). Writing the low word of the gain step
before the high count ends would save 6 cycles, but a count would then hold part of the other code.
BIAS (the bias start-up), ALIGN (the mmd's hold and restart) and the start and done pulses of each
block are unchanged.

The following table gives the start-up timeline in reference cycles.

==========================  ============================  ============================
step                        before                        after
==========================  ============================  ============================
reset synchroniser          3                             3
BIAS                        75                            75
BAND start and done         2                             2
BAND steps                  6 x (8 + 32)                  6 x (6 + 32)
FLL start and done          2                             2
gain counts                 2 x (8 + 128 + 1)             2 x (8 + 128 + 1)
reciprocal                                                18
corrections                 3 x (8 + 1) + 64 + 64 + 256   2 x (8 + 1) + 64 + 128
ALIGN                       4 + 4                         4 + 4
ACQ begins                  1,015 (20.31 us)              820 (16.41 us)
==========================  ============================  ============================

The FLL's typical exit error grew, as the shorter last count allows, and its worst fell. Over 165
model cold starts on the tt fits (build/sim/loop-fits5-tt, DCO noise left out, DAC gain 0.8, 1.0 and
1.2 on the six cold-start channels, 18 + 0 and eight seeded random fractions of each NINT from 12 to
17), with the error of the last word read from the fitted tuning curve, it was at most 762 ppm
before and 544 ppm after, with 90 % within 212 and 395 ppm.

The next table gives the model's lock time on the same fits with the DCO noise left out, the
slowest of DAC gain 0.8, 1.0 and 1.2 on each cold-start channel of boxtick/model_figures.py. These
are tt fits without the DCO noise, not a corner's figure, because with the fitted noise no run locks
(doc/runs/model_tt.txt). The fits predate the DAC's settling time in the plant, which is set to
zero.

==============  ==============  ==============
channel         before (us)     after (us)
==============  ==============  ==============
12 + 0          23.4            19.2
16 + 19661      23.4            18.4
18 + 0          22.5            19.1
15 + 59000      23.2            19.3
15 + 64         39.7            35.8
15 + 65472      never (2 of 3)  never (3 of 3)
==============  ==============  ==============

Away from the near-integer channels the worst lock time fell from 23.4 to 19.3 us, and 90 % of
those 12 runs locked within 23.4 and 19.2 us. The near-integer channels still miss, because the
reset trims leave a phase step at each wrap of the residue (model-near-integer-trims.rst), so the
worst of all 18 runs is still no lock. The figures come from the following command, run before and
after the change::

    python3 -c "import json, numpy as np; from boxtick.model_logic import cold_start;
    f = json.load(open('build/sim/loop-fits5-tt/spec/fits/tt/fits/fits.json'));
    f['fine_settle_s'] = 0.0; t = [cold_start(f, n, k, 50.0, dac_gain=g, noise=False)['lock_us']
    for n, k in ((12, 0), (16, 19661), (18, 0), (15, 59000), (15, 64), (15, 65472))
    for g in (0.8, 1.0, 1.2)]; print(np.round(t, 2))"

On the logic testbench's plants (tests/cocotb/plant_fits.py, noise left out) the same 18 model runs
at tt, ss and ff all lock, the worst in 19.1, 19.6 and 20.1 us against 23.0, 23.6 and 23.1 us
before. In the logic bench itself (``signoff sim signoff/boxtick.toml logic --corner tt --out
build/sim/logc-logic``, 3 min 19 s) the twelve cold starts reach TRACK 19.9 to 21.9 us after reset
against 23.1 to 25.2 us before (build/sim/lead-logic), every case passes, and BAND, FLL and ALIGN
take exactly the 230, 504 and 8 cycles of the model's schedule.
