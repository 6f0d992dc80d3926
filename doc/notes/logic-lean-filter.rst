=========================================================
logic: a filter of 10,400 cells kept the flow out of CI
=========================================================

1. What was seen
================

With clk_ld constrained at 13.333 ns the filter formed every candidate word, DAC code and dither
accumulator of both decisions and of each shift from registered multiples of kp_i. It held 10,415
generic cells, the two LMS 2,243 and the FLL 5,105, and the whole logic 21,763. The stock flow's
synthesis made 20,804 kit cells of it, and one run of the flow took about 51 minutes on three cores
(flow-run-time.rst).

2. Cause
========

The 13.333 ns period (900 MHz over 12) is not the rate at which ld reaches the filter's long paths.
While the loop runs, ld comes every N_k DCO periods, at least 12/13 of a reference cycle. Before
ALIGN the filter, the LMS and the regulator reload on every ld, so BAND's faster ld needs nothing
from their long paths.

3. Fix
======

clk_ld is timed at 18.44 ns in flow/boxtick.sdc (18.46 ns less the FLL's exit error of 0.1 %), with
the reason beside it. The datapath was rebuilt for that period, as listed below.

==================  ==========================================================================
block               change
==================  ==========================================================================
loop_filter         every step and bound is kp_i shifted, one candidate word for each decision,
                    the integral's step and the shift's load share one adder, a shift loads the
                    integral at one ld while the new gear steps from the next, and each word
                    enters the window's sum one ld late through a register
sign_lms            one correlation register, compared with both thresholds as constants, and
                    the code's mean restarts from its preset while run_i is low
fll                 the product of the count's error and the gain's reciprocal is summed one
                    base-4 digit a cycle (13 cycles), so every corrected word follows its count
                    13 reference cycles later and the FLL takes 546 cycles instead of 507
==================  ==========================================================================

The shift's bounds are now 0 to 16 K_P from the integral in the decision's direction in ACQ and
8 K_P either way in MID, in place of 12 K_P about a centre three or twelve K_P away. Either keeps a
shift's move of the word within 12 K_P. LoopFilter in boxtick/model_logic.py computes in the
integral's units (2^-11 LSB), as the logic does, and PRODUCT_CYCLES in the same file sets the FLL's
schedule.

The flow's synthesis makes 12,769 kit cells of the logic against 20,804 before, still above the
8,000 that the flow's budget assumes. The FLL, the registers (1,132 generic cells) and the
regulator (601) were not reduced further. The following table gives the generic cells by block
from
``yosys -p "read_slang --keep-hierarchy rtl/*.sv --top boxtick_top; synth -top boxtick_top; stat"``.

==================  ==========  =========
block               before      after
==================  ==========  =========
loop_filter         10,415      2,762
sign_lms (both)     2,243       1,486
fll                 5,105       3,240
whole logic         21,763      11,485
==================  ==========  =========

4. Checks
=========

The logic bench now steps LoopFilter beside the filter at every ld of every case from the state
that run_i loads, with the filter's own decision, probe register and kp_i, and compares the gear
and integral before each step and the word after it. ``signoff sim signoff/boxtick.toml logic
--out build/sim/s7-lean-logic`` on two cores (3 min 46 s) compared 408,150 ld cycles with no
mismatch, TRACK's probe and K_P included. reset_unknowns was 0, monitor_windows 2,
monitor_false_flags 0, and the 2,000,000 resampled locked cycles gave no loss of lock.

One case failed. In regulator_noise, with the DCO noise 6 dB up, K_P rose from 145 to 214 over
18 windows, but twice stepped back one step (171 to 166 and 202 to 196), and the probe's loop gain
over the last five windows was 0.0622 against at least 0.0674 (25 % under the target of 0.0898).
The same case on the logic before this change (commit b17617b, same seed) rose without a step back
to 214 and 220 and read 0.0747. In TRACK the two filters take the same steps for the same decision,
probe and K_P, so the difference lies in the state and time at which TRACK begins: the FLL is 39
reference cycles longer and a shift takes effect one ld later, which moves the seeded DCO noise
against the loop. Whether the regulator's 18 windows are too few on twice the noise, whatever the
entry, was not run. The case stays in the bench as a failure.

The planted fault tests/faults/logic_pair_check.patch, applied to a copy, must still fail the
logic bench through refused_pairs.
