=====================================
logic: loop datapath and its wrappers
=====================================

1. Datapath
===========

boxtick_loop runs on clk_ld, the divider's ld strobe. It captures the detector's decision, runs the
gear-shifting PI filter on a 15-bit fine word, dithers the word's 5 LSBs into the 10-bit DAC code,
and runs the modulator, the vernier mapper, the line selects and the two sign-LMS trims. Every block
acts on a decision one ld after it is captured. The modulator and the selects run whenever rst_ni is
high, so the divider sees the channel's moduli before the filter starts. While run_i is low the
filter holds word_i and gear_i and both LMS hold the trims at trim_r_i and trim_f_i. A restart also
clears cal_fail_o.

The run-time ports are listed below.

============== ===== =========================================================================
port           bits  use
============== ===== =========================================================================
nint_i         5     integer ratio, 12 to 18, quasi-static in the clk_ld domain
nfrac_i        16    fraction of the ratio
run_i          1     low: filter and LMS hold, high: the loop runs
word_i         15    fine word held while run_i is low
gear_i         2     gear entered when run_i rises (1 ACQ, 2 MID, 3 TRACK)
kp_i           12    the FLL's K_P in 1/16 LSB of the fine word, TRACK's start and bounds
trim_r_i/f_i   8     trims held while run_i is low
cal_enable_i   1     the LMS may run
word_o, gear_o       filter state, for read-back and lock detection
decision_o     1     the captured decision
kp_o           12    the K_P that the filter uses, for read-back
============== ===== =========================================================================

2. Gears
========

The integral keeps 11 fraction bits, so K_P/128 is exact for any kp_i. The steps of each gear are
given below, with K_P = kp_i/16 LSB of the fine word.

===== ================ ============== =====================================
gear  proportional     integral       settled when the integral's mean moved
===== ================ ============== =====================================
ACQ   16 K_P           K_P            less than 2 K_P
MID   4 K_P            K_P/4          less than K_P/2
TRACK K_P              K_P/64         (no further shift)
===== ================ ============== =====================================

A window is GearWindow = 32 ld cycles. It is settled when its integral mean has moved less than the
table's limit since the previous window of the same gear and its early density lies within
50 +- 12.5 % (12 to 20 early decisions). A gear's first window only sets the reference. A settled
window loads the integral with the mean of the whole fine word over the window, on the first decision
that pushes towards that mean, or after one more window. That ld still gives the old gear's word,
and the new gear's steps begin on the next ld. The loaded value is held within 0 to 16 K_P of the
integral in the decision's direction from ACQ, and within 8 K_P of it from MID, so that the word
moves by at most 12 K_P against the word the old gear would have given.

Every step and bound is kp_i shifted, and the filter forms one candidate word for each decision
(integral plus or minus the proportional step, with TRACK's probe), each with its DAC code and next
dither accumulator. The integral's step and the shift's load share one adder. The means, the settle
test and the load are exact in the integral's units, and LoopFilter in boxtick/model_logic.py
computes them the same way, so the logic bench compares the two ld by ld. Each word enters the
window's sum one ld late, through a register, which keeps the candidate's adder and the sum's adder
in separate cycles.

3. K_P regulation
=================

With RegulateKp set (boxtick_top sets it, the wrappers and unit benches leave it clear) kp_regulator
sets TRACK's K_P. Out of TRACK it follows kp_i. In TRACK a 17-bit LFSR (x^17 + x^14 + 1, its own,
unlike the modulator's 16-bit one) moves the candidate words by 2 K_P (b_0 - b_1), a phase doublet
of one proportional step. The feedback edge whose decision is in the decision register then carries
that probe through LFSR bits 3 and 4, so on each cycle where those bits agree the decision counts
+1 when it agrees with them and -1 when not. Half the window's correlation with s_3 + s_4 is then
counted, and its mean is REG_WINDOW/2 times K_bb K_P c, the loop gain of one cycle, whatever sigma_t
is. The filter's word takes K_P on the ld after the regulator sets it, and the probe through one
register more.

The regulator's parameters are listed below.

============= ======== ===================================================================
parameter     value    use
============= ======== ===================================================================
Window        4096     ld cycles a window
Target        184      count of a window for a loop gain of 0.09 a cycle
StepShift     5        K_P moves by K_P/32 (at least 1) after a window
BalanceLow    1536     fewest early decisions of a window that may move K_P
BalanceHigh   2560     most early decisions of a window that may move K_P
FloorShift    3        K_P at least kp_i/8
CeilingShift  2        K_P at most 4 kp_i (and 4095)
============= ======== ===================================================================

A window outside the balance limits (a slip, or a long excursion) leaves K_P where it is.

4. Co-simulation wrappers
=========================

Both wrappers use a 1 fs time unit and drive the preset levels from time 0 until the first ld after
reset. run_i rises on the HoldCycles-th ld after reset, so the filter takes its first step one ld
later. With ShiftAfter above 0 the wrapper fills the filter's window through hierarchical references
one ld before it closes, as a settled second window centred on the integral, so that the settle rule
fires ShiftAfter ld edges after run_i rises and the shift applies on the next decision towards the
mean.

The vectors of the two wrappers are listed below, MSB first.

=========== ============ ====================================================================
module      vector       bits
=========== ============ ====================================================================
loop_cosim  in_i         rstn, early, ld
loop_cosim  out_hi_o     band[5:0], fine[9:0], mod[2:0], nr[2:0], nf[4:0]
loop_cosim  out_lo_o     trim_r[7:0], trim_f[7:0], gear[1:0], dco_fast
loop_settle in_i         rstn, early
loop_settle out_hi_o     div, ld, nr[2:0], nf[4:0]
loop_settle out_lo_o     trim_r[7:0], trim_f[7:0], gear[1:0]
=========== ============ ====================================================================

loop_settle reads dco_table.txt (1,024 frequencies in Hz, one for each fine code of the preset band)
from its working folder and stops on a missing, short, long or unreadable table. Its DCO is a phase
accumulator whose first edge is at StartFs. At an ld edge the part of the DCO period still to run is
rescaled to the new code. The divider counts 12 + mod DCO periods, the modulus being latched at div
for the cycle that div starts, and the first DCO edge ends a count. div rises DivDelayFs after the DCO
edge that ends a count and ld rises LdDelayFs after div. DivDelayFs must stay below twelve DCO periods.

settle_log.txt gets one line for each divider cycle, written at that cycle's ld, with the fields
below.

========= =================================================================================
field     content
========= =================================================================================
div_fs    time of the div edge that starts the cycle (fs)
modulus   12 + mod, latched at that div
fine10    DAC code set at this ld, which holds for the rest of the cycle
word15    fine word the loop takes at this ld
gear      gear at this ld
early     decision the loop captures at this ld
period_fs DCO period for fine10 (fs, real)
========= =================================================================================
