# Boxtick

Boxtick is a fractional-N bang-bang digital PLL on SKY130 that clocks an on-chip network fabric. It
synthesises 600 to 900 MHz from a 50 MHz reference at 1.8 V (5 % either way), from -40 to 125 C. The
fractional error of the first-order delta-sigma divider is cancelled in time, before the detector, by two
delay lines with unequal unit delays (a vernier of 7 reference elements and 22 feedback elements), whose
unit delays a sign-LMS calibrates in the background. The rest of the loop is plain: a sense-amplifier
flip-flop as bang-bang detector, a three-stage current-starved ring DCO with a binary MIM bank and a
10-bit fine DAC, a TSPC multi-modulus divider (12 to 19), a TSPC Johnson prescaler for the frequency
monitor, a constant-gm bias and a tapered output buffer into the 1 pF spine.

## 1. Block diagram

```
 ref (50 ohm) ---------------------------------> cancel: refbuf -> ref line (7 x tau_r) -> ref_d --+
                                                                                                   SAFF --> early
 dco --+--> mmd (/12..19) --> div ----------->  cancel: fbbuf  -> fb line (22 x tau_f) -> fb_d  --+
   ^   |                      ld --> clk_ld                ^ nr, nf        ^ trim_r, trim_f
   |   +--> outbuf --> clk_out (1 pF)                      |               |
   |   +--> prescaler (/16) --> ph[7:0]            logic: PI filter with gears, fine-word dither,
   +---- band[5:0], fine[9:0] <------------------- modulator, mapper, line selects, sign-LMS
  bias --> DCO starve bias, delay-line trim reference
```

## 2. Results

Every figure below comes from a transistor-level schematic run (no block is drawn yet) or from the
logic's behavioural loop in Icarus, as its column says. The row names are those of the locked limits.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low (dco.fmin_mhz) | at most 600 MHz | 398.0 | 317.3 | 490.6 | schematic, `signoff sim signoff/boxtick.toml dco --corner C` |
| range_high (dco.fmax_mhz) | at least 900 MHz | 1167.5 | 978.8 | 1379.8 | schematic, same |
| band_overlap (dco.overlap_pct) | at least 20 % | 80.4 | 69.8 | 86.0 | schematic, same |
| divide_top (divider.miscounts) | 0 edges | 0 | 0 | 0 | schematic, `signoff sim signoff/boxtick.toml divider --corner C` |
| span (dline.span_ns) | at least 1.67 ns | 1.739 | 1.746 | 1.634 | schematic, `signoff sim signoff/boxtick.toml dline --corner C --samples 0` |
| residual_bound (dline.residual_ratio) | at most 1.0 | 0.911 | 0.848 | 17.7 | schematic, same |
| residual (dline.residual_ps, ss with mismatch) | at most 6 ps | | 2.75 to 9.51 over 10 samples, 2 over | | schematic, 10 seeded samples in `signoff run signoff/boxtick.toml` |
| lock_tt, lock, lock_tt_phase, lock_phase, glitch, power (loop bench) | | not measured | not measured | not measured | the bench times out at its 30-minute limit, see below |

The model rows (bandwidth, peaking, jitter, spur, cold start, agreement), the logic bench, the monitor and
the flow rows are not built yet and stand in `signoff/pending` with their reasons.

`make test` on a clean clone (`.ci/run`, 8 cores) took 2,249 s of wall time and ended `SIGNOFF OPEN`,
with every failing item on the pending list. In that run the loop bench timed out at its 30-minute limit
at tt, ss and ff, while its presets and open-loop run had completed. A separate run at tt showed the
open-loop part working: the DCO ran at 795.17 MHz at its preset codes, and fb_d less ref_d stayed
within about 10 ps over the residue's sawtooth, so the cancellation holds. The 100-cycle main run had not
finished after 35 minutes (doc/notes/loop-run-time.rst).

Further figures printed by the same runs are given below, unjudged by any row.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| DCO fine step (ppm per DAC code) | 176.1 | 111.4 | 263.5 | schematic, dco bench |
| DCO least fine range (%) | 19.3 | 11.9 | 29.3 | schematic, dco bench |
| DCO largest band step (%) | 3.58 | 3.67 | 3.56 | schematic, dco bench |
| divider: cycle in which a written modulus applies (F1) | 1 | 1 | 1 | schematic, divider bench |
| divider: div to ld delay (input periods) | 4.29 | 4.33 | 4.27 | schematic, divider bench |
| outbuf 10-90 % rise into 1 pF at 900 MHz (ps) | 91.9 | 109.6 | 75.5 | schematic, `signoff sim signoff/boxtick.toml outbuf --corner C` |
| outbuf duty cycle (%) | 50.6 | 49.8 | 50.8 | schematic, outbuf bench |
| delay lines: calibrated tau_f for 600 MHz (ps) | 104.0 | 104.2 | 97.6 (trim at its end) | schematic, dline bench |
| delay lines: calibrated tau_r for 600 MHz (ps) | 91.4 | 91.1 | 85.5 | schematic, dline bench |
| delay lines: residual without mismatch (ps) | 1.31 | 0.98 | 30.5 | schematic, dline bench |
| delay lines: fine trim step of a fb element (ps) | 0.226 | 0.182 | 0.272 | schematic, dline bench |
| SAFF offset (ps) | -3.2 | -3.7 | -2.8 | schematic, dline bench |
| SAFF resolving time (ns) | 0.55 | 0.76 | 0.47 | schematic, dline bench |

The logic was first closed around behavioural blocks in Icarus (`tests/rtl/tb_loop_behavioural.sv`, run by
`python3 -m pytest tests/test_rtl_loop.py`): channel 15 + 59000/65536 (795.0 MHz), a DCO of 100 ppm a code
with 2.2 ps of wander a reference cycle, ideal lines, and a preset 40 ps off lock. Over 500 seeds every run
reached TRACK by cycle 82, and the rms time difference at the detector over the last 32 cycles had a median
of 6.8 ps and a 90th percentile of 15.3 ps (4 runs over 30 ps, the worst 32.7 ps). With both lines held at
code 0 the same runs ended at 409 to 442 ps rms.


## 3. Use

Two commands on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make` | the main job: the typical-corner transistor loop, its figures in `doc/runs/loop_tt.txt`, and `doc/figures/lock_transient.png` |
| `make test` | what CI runs: builds the logic from source (Yosys synthesis, Icarus), runs pytest, then `signoff run` whole on each configuration in `signoff/` |

The loop needs more than an hour at tt, past the 30 minutes that its sign-off bench allows, so `make`
runs the bench's own command (`benches/closed_loop.py`) at tt through `tools/long_run.py`, with the
kit's tt models and the same simulator settings, and no time limit. `make frozen-lines` makes the same
run with both delay lines held at code 0 and writes it to `doc/runs/`.

`signoff` is a tool the project needs and does not contain: it judges the benches, the model and the logic
against the specification's rows. Only a last line `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, which CI prints.

The tools used are ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, the SKY130A PDK under
`$PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib, pytest and cocotb (`.ci/run` installs the Python
packages).

## 4. Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per analog block, and `boxtick_analog.spice`, which wires them |
| `rtl/` | the loop's logic, one SystemVerilog module per file |
| `benches/` | ngspice benches and the command benches that signoff runs |
| `boxtick/` | measurement code and ngspice helpers shared by the benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code and the logic |
| `doc/` | floor plan sketch, design review table, run records and design notes |
