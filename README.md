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

RESULTS_TABLE

## 3. Use

Two commands on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make` | the main job: the typical-corner transistor loop through `signoff sim`, its figures in `build/loop_tt.txt`, and `doc/figures/lock_transient.png` |
| `make test` | what CI runs: builds the logic from source (Yosys synthesis, Icarus), runs pytest, then `signoff run` whole on each configuration in `signoff/` |

Further recorded runs: `make frozen-lines` (the loop with both delay lines held at code 0, written to
`doc/runs/`).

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
