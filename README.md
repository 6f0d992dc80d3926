# Boxtick

Boxtick is a fractional-N bang-bang digital PLL on SKY130 that clocks an on-chip network fabric. It
synthesises 600 to 900 MHz from a 50 MHz reference at 1.8 V (5 % either way), from -40 to 125 C. The
fractional error of the first-order delta-sigma divider is cancelled in time, before the detector, by two
delay lines with unequal unit delays (a vernier of 7 reference elements and 22 feedback elements), whose
unit delays a sign-LMS calibrates in the background. The rest of the loop is plain: a sense-amplifier
flip-flop as bang-bang detector, a three-stage current-starved ring DCO with a binary MIM bank and a
thermometer-decoded 10-bit fine DAC behind a filtered starve bias, a TSPC multi-modulus divider (12 to 19),
a TSPC Johnson prescaler for the frequency monitor, a constant-gm bias and a tapered output buffer into
the 1 pF spine. The logic starts the loop by itself: bias, binary band search, a measure-and-correct FLL
that also measures the DCO's gain, alignment, and a PI filter that shifts from 16x to 4x to 1x gain.

## 1. Block diagram

```
 ref (50 ohm) ---------------------------------> cancel: refbuf -> ref line (7 x tau_r) -> ref_d --+
                                                                                                   SAFF --> early
 dco --+--> mmd (/12..19) --> div ----------->  cancel: fbbuf  -> fb line (22 x tau_f) -> fb_d  --+
   ^   |                      ld --> clk_ld                ^ nr, nf        ^ trim_r, trim_f
   |   +--> outbuf --> clk_out (1 pF)                      |               |
   |   +--> prescaler (/16) --> ph[7:0] --> clk_pre  logic: sequencer, band search, FLL, PI gears,
   +---- band[5:0], fine[9:0], fast <--------------- fine-word dither, modulator, mapper, LMS,
  bias --> DCO starve bias, delay-line trim reference   lock detector, watchdog, monitor, registers
```

## 2. Results

Every figure below comes from one run of `.ci/run` on a clean clone at commit e137e17 (`make test`, which
runs `signoff run signoff/boxtick.toml`), on transistor-level schematics with estimated wire loads, unless
its run says otherwise. The cancellation path is drawn and extracted (below), but the benches of this
configuration still run on its schematic. The flow bench stopped in that run on the job server of `make
test` (doc/notes/flow-make-jobserver.rst, mended since), so the flow rows come from the flow bench's own
run, named in their row. The loop rows come from the specification's two-run form: the settling run
(cancellation path and bias on transistors, DCO and mmd behavioural, fitted at the corner) and ten
reference cycles with every block on transistors. Phase noise is an estimate from simulated
sensitivities and device noise. The datasheet (`doc/datasheet.rst`) holds the same run's tables,
generated from its values file.

The rows of the locked limits read as follows.

| row (figure) | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low (dco.fmin_mhz) | at most 600 MHz | 386.7 | 309.6 | 483.9 | schematic, dco bench |
| range_high (dco.fmax_mhz) | at least 900 MHz | 1281.1 | 1058.0 | 1595.9 | schematic, dco bench |
| band_overlap (dco.overlap_pct) | at least 20 % | 83.5 | 72.3 | 90.5 | schematic, dco bench |
| divide_top (divider.miscounts) | 0 edges | 0 | 0 | 0 | schematic, divider bench |
| span (dline.span_ns) | at least 1.67 ns | 1.746 | 1.747 | 1.750 | schematic, dline bench |
| residual (dline.residual_ps, 10 mismatch samples) | at most 6 ps | | 1.71 to 2.64 | | schematic, dline bench |
| residual_bound (dline.residual_ratio) | at most 1.0 | 0.626 | 0.546 | 1.026 (listed) | schematic, dline bench |
| lock_tt, lock (loop.lock_ppm) | at most 100 ppm | 10.7 | 0.04 | 0.47 | schematic, settling run of the loop bench |
| lock_tt_phase, lock_phase (loop.phase_ps) | at most 30 ps | 5.53 | 7.86 | 4.71 | schematic, settling run |
| lock_count (loop.count_errors) | 0 cycles | 0 | 0 | 0 | schematic, transistor run |
| lock_sign (loop.sign_errors) | 0 decisions | 0 | 4 (listed) | 0 | schematic, transistor run |
| agreement (loop.agreement_pct) | at most 20 % | 135.5 (listed) | 130.9 (listed) | 67.5 (listed) | schematic transistor run against the model |
| glitch (loop.pulse_min_pct) | at least 40 % | 46.5 | 47.4 | 47.2 | schematic, transistor run |
| power (loop.power_mw) | at most 24 mW | 9.09 | | | schematic, transistor run near 795 MHz |
| bandwidth, peaking, jitter, spur, cold_start (model) | | not measured (listed) | not measured | not measured | model on the corner's fits: every regulated run slips on the fitted DCO noise, which voids its rows |
| logic_bench (logic.failures) | 0 cases | 1 of 39 (listed) | | | cocotb and Icarus, logic bench: regulator_noise |
| reset (logic.reset_unknowns) | 0 outputs | 0 | | | Icarus reset test |
| monitor_flag (logic.monitor_windows) | at most 2 windows | 2 | | | logic bench: 1 % error, 0.5 % threshold, N = 12, 16.3 and 18 |
| monitor_quiet (logic.monitor_false_flags) | 0 flags | 0 in 96 windows | | | logic bench: locked, worst wander, wrap clock 7 DCO periods late |
| setup, hold, routed (flow) | at least 0 ns, 0 ns, 0 | +0.15 ns, +0.10 ns, 0 | | | flow bench on the gated logic alone, 24.3 minutes on 3 cores (doc/runs/flow.txt) |

The project's own rows (its configuration, not locked) read as follows.

| row (figure) | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_high_cold (dco.fmax_mhz at ss, -40 C) | at least 930 MHz | | 1026.4 | | schematic, dco bench |
| dac_monotonic (dco_steps.carry_step_min_lsb, 10 samples) | above 0 LSB | 0.96 | 1.03 | 0.78 | schematic, dco_steps bench |
| trim_cover_600, trim_cover_900 (dline.trim_miss_*_ps) | 0 ps | 0, 0 | 0, 0 | 0, 0 | schematic, dline bench |
| fine_over_coarse (dline.fine_over_coarse_ps) | at least 1 ps | 2.53 | 1.59 | 2.88 | schematic, dline bench |
| fine_trim_step (dline.fine_step_ps) | at most 0.5 ps | 0.672 | 0.484 | 0.758 | schematic, dline bench (listed) |
| no_runt (dline.extra_edges) | 0 edges | 0 | 0 | 0 | schematic, dline bench |
| mux_match (dline.mux_spread_ps, 10 samples) | at most 1.5 ps | | 1.45 to 2.35 (listed) | | schematic, dline bench |
| element_match (dline.element_sigma_pct, 10 samples) | at most 1.5 % | | 1.06 to 1.77 (listed) | | schematic, dline bench |
| spine_rise, spine_fall (outbuf.rise_ps, fall_ps) | at most 150 ps | 91.9, 75.0 | 109.6, 97.8 | 75.5, 55.1 | schematic, outbuf bench |
| spine_duty (outbuf.duty_pct) | 45 to 55 % | 53.1 | 53.1 | 53.5 | schematic, outbuf bench |
| block_power (loop.power_mw) | at most 21 mW | 9.09 | | | schematic, transistor run |
| logic_power (flow.power_mw) | at most 3 mW | 9.36 (listed) | | | flow bench on the gated logic alone, locked logic run's toggle rates (doc/runs/flow.txt) |

The lock transient below is that of an earlier CI run at tt (`tools/plot_lock.py` on the run folder; `make`
redraws it from its own run). The loop enters at 45.5 ps in the 4x gear and shifts to TRACK at cycle 25.

![lock transient at tt](doc/figures/lock_transient.png)

Further figures printed by the same run are given below, unjudged by any row.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| DCO L(1 MHz), estimate (dBc/Hz) | -95.3 at 838 MHz | -93.2 at 820 MHz | -94.6 at 874 MHz | schematic, dco bench (ISF from 24 kicks, `.noise` by source) |
| DCO L(1 MHz) of the ring, starve mirrors, bias core (dBc/Hz) | -97.7, -100.2, -109.2 | -94.2, -100.6, -115.6 | -105.5, -96.8, -102.1 | schematic, dco bench |
| DCO fine step (ppm a code), fine range (%), settling (ns) | 132.2, 15.6, 10.3 | 84.9, 9.2, 13.6 | 211.4, 27.2, 8.6 | schematic, dco bench |
| DCO supply current (uA) | 2087 | 1862 | 2413 | schematic, dco bench |
| divider: cycle in which a written modulus applies, ld delay (DCO periods) | 1, 4.32 | 1, 4.36 | 1, 4.31 | schematic, divider bench |
| delay lines: calibrated tau_f, tau_r for 600 MHz (ps) | 104.3, 90.8 | 104.2, 91.1 | 104.1, 90.6 | schematic, dline bench |
| delay lines: residual without mismatch, 600 and 900 MHz (ps) | 1.52, 1.20 | 0.87, 0.73 | 2.70, 1.87 | schematic, dline bench |
| cancellation path supply (uA) | 735 | 740 | 746 | schematic, dline bench |
| SAFF offset (ps) and resolving time (ns) | -2.95, 0.51 | -3.03, 0.67 | -2.45, 0.40 | schematic, dline bench |
| settling run: first difference against the 40 ps preset (ps) | 40.37 | 40.65 | 40.07 | schematic, settling run after its aim run |
| settling run: agreement with the model over the step (%) | 28.3 | 17.7 | 34.9 | schematic, settling run against the model |
| loop bench time, both runs side by side (min) | 36.8 | 34.2 | 42.2 | CI run at e137e17 |

The agreement row is far off on the wider ring (64.9 to 134.9 % against 20 %): its DAC overshoots a step
by 4 to 15 % and settles over some 30 ns, so the transistor DCO's first cycle after a decision moves about
780 ppm more than its fitted table, which the model's delayed step does not hold, and the band bank's off
units creep for microseconds after start-up. The model rows are not measured because, with the DCO noise
that the dco bench estimates (-95.3 dBc/Hz at tt), the model's loop slips cycles in TRACK
(doc/notes/model-dco-noise-slips.rst). A sweep of beta_P from 50 to 100 ppm and of TRACK's K_I/K_P
from 1/128 to 1/8 on that run's fits (`python3 tools/model_sweep.py`, `doc/runs/model_sweep.txt`) found
no setting that holds both the integer and the fitted channel at ff for 2.6 ms. Where the loop held, a
faster integral raised the peaking above 2 dB and a larger step the bandwidth above 1.2 MHz: at tt, 100
ppm with 1/32 gave 1.79 and 0.81 MHz, 1.47 and 2.44 dB, and 11.7 ps of jitter on 15 + 59000 while
16 + 0 slipped. From 10 kHz to 1 MHz the fitted DCO wanders by 69 to 199 ppm rms of frequency, as much
as or more than one decision corrects, so the loop is slew-limited, and its flicker must come down by
about 15 dB (doc/notes/model-loop-gain-sweep.rst, the third recorded attempt on these rows). The loop
keeps beta_P 50 ppm and K_I/K_P 1/128, on which the transistor runs were met.

The loop filter and the LMS are lean: every step is a shift of K_P with one candidate word for each
decision, a gear shift takes effect one ld later, the LMS keeps one correlation register a line, and the
FLL forms its correction product one digit a cycle. clk_ld is timed at its running bound, 18.44 ns (the
shortest ld period of 18.46 ns less the FLL's exit error), because the paths at stake are reloaded on every
ld before ALIGN. The flow bench takes the logic through the stock OpenROAD flow in CI. Clock gates (the kit's
sky130_fd_sc_hd__dlclkp) stop the FLL, band search, control registers, trim curve, monitor window and bus
snapshots while they are idle. The flow bench's run beside nothing else (`signoff sim` on the flow bench alone, recorded
in `doc/runs/flow.txt`) routed 13,532 cells in 24.3 minutes on 3 cores with 0 routing, antenna or
unrouted-net violations, a setup slack of +0.15 ns at the slow corner and a hold slack of +0.10 ns at the
fast corner. The logic is 12,254 cells after the flow's synthesis, over its 8,000, and draws 9.36 mW at tt
with the toggle rates of a locked logic run, over its 3 mW, because 962 flip-flops stay clocked in lock
(doc/notes/logic-lean-filter.rst, doc/notes/logic-clock-gating.rst,
doc/notes/flow-lean-routing.rst, doc/notes/flow-logic-power.rst).

The CI run at e137e17 (8 cores, sharing the machine with one flow run and a logic bench for part of
its time) took 68 minutes of wall time; pytest (539 passed, 3 strict xfails listed as
logic_track_window_phase) ran beside `signoff run`, which ended `SIGNOFF FAIL` on two items that are
mended or listed since: the flow bench stopped on the job server of `make test`, and the planted logic
fault cannot count as caught while the logic bench fails without it (`boxtick:faults:logic_pair_check`
in `signoff/pending`). Every other failing item was on the pending list. The loop bench took 36.8,
34.2 and 42.2 minutes at tt, ss and ff on two lanes, now with KLU on its aim, settling, phase and
transistor decks (doc/notes/loop-run-time.rst). The model's own part runs TRACK in one loop with the
selects worked ahead, stops a regulated run at its first slip and continues the record run for the
output jitter, so it takes 0.6 to 1.5 CPU minutes a corner (doc/notes/model-run-time.rst). The dline
bench runs its resets through the multiplexers at the default truncation tolerance and stops each
probe at the last tap: alone it took 8.8, 7.2 and 12.9 minutes at tt, ss and ff (12.7, 11.2 and
14.0 before), with the same figures (doc/notes/dline-bench-reset-tolerance.rst).

The last CI run, at 9107f2e (`.ci/run` on a clean clone with an empty HOME, 8 cores, nothing beside
it), took 1408 s (23.5 minutes) of wall time and 276.5 core-minutes by `tools/run_times.py`; its bench
times are recorded in `doc/runs/ci_time.txt`. pytest gave 545 passed and 3 xfailed, the flow bench ran
inside it, and `signoff run` ended `SIGNOFF OPEN` with every failing item on the pending list and the
same figures as the rehearsal at e137e17 wherever both printed one. The machine ran about twice as
fast a core as in that rehearsal. The loop bench took 21.7 to 26.6 core-minutes a corner, within its
37, but the model bench (19.8 to 21.2 against 10), the flow bench (22.0 minutes on 3 cores against 20)
and dco_steps at ff stay over their budgets, so `bench_run_time` stays listed.

The oscillator's second cut (band keepers, a fine DAC switched into the ring's tail nodes, a bias filter
of about 2 kHz) was built on its own branch and is not in the design. On it the dco, divider and
dco_steps benches met their rows at every corner, the noise estimate read L(1 MHz) -104.3 and -103.2
dBc/Hz at tt and ss, and the model bench met every model row at tt (0.634 MHz, 1.49 dB, 8.33 ps,
-42.56 dBc, 21.15 us, `signoff sim signoff/boxtick.toml model --corner tt` on that branch). Its loop
bench at tt stopped in the transistor run, because the second cut's ring is under-resolved at the
truncation tolerance that the co-simulated decks use (doc/notes/loop-transistor-run-tolerance.rst).

The cancellation path is drawn as one klayout.db script (`layout/cancel.py`, `make layout`). It
covers 28,104 um2 and extracts 2,250 fF of wiring, it is DRC clean in the kit's KLayout deck and in
Magic's full rules, and LVS matches its 602 devices and 34 ports (`make layout-check`). The dline bench on the extracted block ran at tt in 17.0 minutes (residual 3.07 ps, ratio 0.969,
`signoff sim layout/cancel.toml dline --corner tt`, doc/notes/cancel-extracted-dline.rst). At ss the
extracted block cannot calibrate channels near 900 MHz, because its fastest unit delay lies above the
7T/128 they need. Every figure above still comes from the schematic, because the drawn block is not
yet back in the loop.

![Cancellation path layout](doc/figures/cancel_layout.png)

## 3. Use

Two commands on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make` | the main job: installs the Python packages (`make install`), runs the loop bench at tt through `signoff sim` (fits, settling run and ten-cycle transistor run), writes its figures to `doc/runs/loop_tt_make.txt` and draws `doc/figures/lock_transient.png` |
| `make test` | what CI runs: builds the logic from source (Yosys synthesis of `boxtick_top`, Icarus builds of the co-simulation wrappers), runs pytest, then `signoff run` whole on each configuration in `signoff/` |

`make layout` draws the cancellation path (`build/gds/cancel.gds`, never committed) and its PNG, and `make
layout-check` runs DRC, LVS and extraction on it through `layout/cancel.toml`. `tools/run_times.py` reads
a sign-off run's folder and prints each bench run's minutes and core-minutes. `make fits` keeps each corner's fits from the model bench as `tests/cases/fits_<corner>.json` for the
logic bench's plant. `tools/model_sweep.py` runs the loop model over beta_P and TRACK's K_I share on
fits kept in `tests/cases/sweep/` (`doc/runs/model_sweep.txt`), and with `--cold` the cold starts
without the DCO noise (`doc/runs/model_cold_start.txt`). `make flow` takes the logic through the stock OpenROAD flow on sky130hd at its slow
and fast corners (about 34 minutes on 3 cores) and keeps the figures that `benches/flow.py` reads from the
flow's reports in `doc/runs/flow.txt`; the flow bench runs the same in CI.

`signoff` is a tool the project needs and does not contain: it judges the benches, the model and the logic
against the specification's rows. Only a last line `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, which CI prints.

The tools used are ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts
under `$FLOW_HOME` (for the flow bench and `make flow`), the SKY130A PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib, pytest and cocotb. `make install` installs these from
`requirements.txt`, and both `make` and `.ci/run` take that step first.

## 4. Layout of the repository

The folders hold the following.

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per analog block, and `boxtick_analog.spice`, which wires them |
| `rtl/` | the logic, one SystemVerilog module per file, with `boxtick_top` at the top |
| `benches/` | ngspice benches, the command benches that signoff runs, and the co-simulation wrappers |
| `boxtick/` | measurement code, the corner fits, the DCO noise estimate and the sampled loop model |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, the model and the logic, the cocotb logic bench, and the planted faults |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the logic, and its run script |
| `tools/` | the lock-transient plot, the fits' copier, the model sweep, the run-time record and the generator of the datasheet's performance tables |
| `layout/` | the klayout.db script of the drawn cancellation path and its analog configuration |
| `doc/` | datasheet, floor plan sketch, design review table, run records and design notes |
