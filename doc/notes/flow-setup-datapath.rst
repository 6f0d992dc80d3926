=================================================
flow: clk_ld and clk_ref datapaths miss setup
=================================================

The logic misses setup by far at the slow corner (ss_100C_1v60 with the 5 % derate). Two paths
set the figure, and both are logic depth, not placement or wire load:

* clk_ld (13.333 ns): from gear_q in u_loop.u_filter through the gear's step mux, shift_centre,
  the shift_low and shift_high clamp of load, the apply mux, word_full, its saturation and the
  window sum to load_q and word_sum_q. About 80 cells in series, 27.8 ns before placement.
* clk_ref (20 ns): the FLL's correction, from phase_q through the error, its clamp, the 40 by
  17 bit product with inverse_q, rounding and clamping to word_o in u_fll. 32.8 ns before
  placement.

The figures before placement come from report_checks in OpenROAD on 2_1_floorplan.odb of the run
flow/run.sh build/flow, with the slow Liberty alone and the flow's SDC. clk_pre meets with 2.5 ns
to spare there.

The flow's repair cannot recover a factor of two. The paths must be cut in the RTL, for example
by registering word_sat before it enters the window sum, computing the clamp bounds from the
registered integral one cycle ahead, and registering the FLL's product a cycle before the word
update. A multicycle exception was not used, because the
window sum accumulates every clk_ld cycle.

After routing, the run flow/run.sh build/flow (6_finish.rpt, parasitics from OpenRCX) gives a
worst setup slack of -15.12 ns on clk_ld (endpoint u_loop.u_filter.load_q[25]) and -14.24 ns on
clk_ref (u_fll.word_o[8]), both at the slow corner. Hold is met with 0.09 ns at the fast corner,
and the route is clean (no DRC, antenna or unrouted net).

clk_ld: one carry chain from a decision to the word
---------------------------------------------------

The clk_ld logic is restructured so that a decision passes through one carry chain before it
reaches the word, the integral and the DAC code. The word of every decision still leaves in the ld
cycle of that decision, and TRACK still moves the word by K_P and the integral by K_P/128 exactly.
Every register that the model mirrors keeps its cycle behaviour, so LoopFilter and SignLms in
boxtick/model_logic.py are unchanged.

In rtl/loop_filter.sv the gear's steps are registered (steps_q) from registered odd multiples of
kp_i (multiples_q), so each step is a register plus at most one constant add. The word sums carry
half an LSB, so rounding is a bit select. For each decision the filter forms, from registers only,
the word and the integral for keeping the gear and for a shift clamped ahead, clamped behind or at
the load. The clamp and the settle test are signs of three- and four-operand sums through
carry-save rows, and the window sum takes the saturated word in the same way. The shift and then
the decision only pick among the results, so the decision's fan-out overlaps the adders. Two
internal registers change without any effect on the outputs. The load takes the word's mean at
every window close and counts only while a shift is pending, which keeps the settle test out of
its path. The reference is no longer loaded at a shift, because the new gear's first window
replaces it before any test.

The dither's carry, code and next accumulator are formed in the filter for every candidate word,
from the accumulator of rtl/fine_dither.sv, which now only holds the accumulator and the code. In
rtl/sign_lms.sv the code's offset from its mean is registered with the code, the correlation is
kept as its two distances to the thresholds, and the next trim steps are formed ahead of the
request.

The following table gives the worst setup slack before placement on each group of clk_ld
endpoints, before and after the change.

=================================  ============  ============
endpoints                          before (ns)   after (ns)
=================================  ============  ============
u_loop.u_filter.load_q             -14.90        3.87
u_loop.u_filter.word_sum_q         -14.42        3.89
u_loop.u_filter.integ_q            -12.30        2.79
u_loop.u_filter.reference_q        -4.18         4.70
u_loop.u_filter.pending_q          -3.97         3.52
u_loop.u_filter.steps_q                          4.38
u_loop.u_filter.multiples_q                      1.78
u_loop.u_dither.code_o             -14.47        1.73
u_loop.u_dither.acc_o              -12.39        2.77
u_snapshot.held_q                  -11.21        3.05
u_loop.u_lms_f                     -0.90         1.88
u_loop.u_lms_r                     -0.86         1.39
u_loop.decision_o (from early_i)   1.00          1.00
=================================  ============  ============

Every other clk_ld endpoint has 4.2 ns or more (u_filter.window_sum_q 4.21 ns). Every clk_ld
path meets its period, but five groups keep less than 2 ns. The worst LMS paths (u_lms_r.fine_q,
end_count_q 1.60 ns) start at the sign of offset_q, which drives about fifty adder bits through one
inv_1 before placement. u_dither.code_o is the pick of the candidate codes after the clamp test.
u_filter.multiples_q takes kp_i times 1,921 from the synchroniser in one carry chain, and kp_i only
changes while run_i is low. decision_o is the flop on the early_i port, whose input delay leaves
1.4 ns before the edge, so 1.00 ns is all that port can give. The recovery checks from the clk_ld
reset synchroniser show 1.77 ns, because the net drives 673 flops without a buffer.

After the resizer buffers the netlist (set_max_fanout 16 and repair_design on the same database,
45 buffers in 30 nets), the LMS groups have 2.04 ns or more and the recovery checks over 4 ns.
u_dither.code_o (1.73 ns), u_filter.multiples_q (1.78 ns) and decision_o (1.00 ns) stay below
2 ns.

The figures come from the floorplan of the run ``NUM_CORES=1 flow/run.sh build/f1-flow floorplan``
(synthesis 1 min 54 s), read in ``openroad -exit`` with the read_db, read_liberty and read_sdc lines
given for clk_ref below and::

    report_checks -path_delay max -group_path_count 2000 \
      -to [all_registers -clock clk_ld -edge_triggered] -format end

The buffered figures add ``set_max_fanout 16 [current_design]`` and ``repair_design`` before the
report, with the kit's probe, delay and lpflow cells set dont_use. The "before" column comes from
the same commands on the RTL at commit 634eba9.

clk_ref: the FLL's correction in registered steps
-------------------------------------------------

The FLL's correction is now cut into three registered steps in rtl/fll.sv. The error register
(error_q, 31 bits, as wide as the clamp of +-2^29 needs) follows its inputs every cycle. It holds
the error of the count from the window's last cycle (counted) in First and Last, and that of the
two gain counts in Divide. The product of error_q and inverse_q is registered (product_q) in the
cycle that applies a count, or in the first cycle after the reciprocal. Only bits 23 to 47 of the
product are kept, because the rounding adds at least 2^23 before a shift of 24 or more. The
rounding, the limit of +-32767 and the word's clamp run from product_q to word_q in the next cycle.
Each corrected word is therefore written one cycle later than before, and the FLL takes 507
reference cycles instead of 504 (PRODUCT_CYCLES in boxtick/model.py, used by
model_logic.fll_schedule). The words stay bit-exact, as the replay of the testbench's counts
through model_logic.fll_correct in tests/test_logic_units.py shows.

The K_P divider took its operands from the gain's clamp in the same cycle, so the clamp, the
product of 15625 and the gain and the dividend's sum lay in one path. It now starts one cycle after
the gain is registered. The gain register is 17 bits wide inside the FLL, so K_P stays bit-exact
for every N_total, and gain_o carries its 16 low bits as before.

The following table gives the worst setup slack before placement on each group of clk_ref
endpoints, before and after the change.

==================================  ============  ============
endpoints                           before (ns)   after (ns)
==================================  ============  ============
u_fll.word_o                        -13.14        6.38
u_fll.u_kp_divider.quotient_o       -11.44        4.21
u_fll.u_kp_divider.divisor_q        -8.60         7.53
u_fll.gain_q                        above 2       3.84
u_fll.product_q                                   5.07
u_fll.error_q                                     8.13
==================================  ============  ============

Every other clk_ref endpoint has 4.5 ns or more (u_watchdog 4.56 ns, u_monitor 5.81 ns), the APB
inputs included. In this cut the worst clk_ref path was the gain's clamp (u_registers.nfrac_o
to u_fll.gain_q, 3.84 ns), which the reduced FLL below moves to 6.52 ns. clk_pre is unchanged at
2.55 ns (the half-cycle path to u_wraps.gray_late_q).

The recovery checks on the reset synchroniser's output show 0.55 ns on clk_ref before placement,
because the net drives 720 flops without a buffer. After the resizer buffers it (repair_design with
a fanout limit of 16 on the same database) they show 8.42 ns on clk_ref and 2.06 ns on clk_pre.

The figures come from the floorplan of the run ``NUM_CORES=1 flow/run.sh build/f2-flow floorplan``
(synthesis 1 min 29 s), read in ``openroad -exit`` with these lines::

    read_db      build/f2-flow/results/sky130hd/boxtick/base/2_1_floorplan.odb
    read_liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
    read_sdc     flow/boxtick.sdc
    report_checks -path_delay max -path_group clk_ref -group_path_count 400 \
      -endpoint_path_count 1 -slack_max 2.0 -format end

The "before" column comes from the same commands on the RTL at commit 634eba9. The routed figures
will come from the next full run of the flow.

clk_ref: the FLL's area
-----------------------

The FLL's arithmetic in rtl/fll.sv is reduced without changing any output. It still takes 507
reference cycles, and word_o, kp_o, gain_o and done_o change on the same cycles with the same
values as in the version of commit 1cda525. Three changes make the difference:

* The gain bounds N_total x 3355 and N_total x 9395 are formed by shift and add, one bit of the
  constant a cycle, in the first 28 cycles of the GainLow count, and are held in low_bound_q and
  high_bound_q. The same 35-bit accumulator then forms the divisor 15625 x gain in the first 14
  cycles of K_P.
* The 40-bit K_P divider is replaced by a 15-step restoring division inside the same 41 cycles.
  beta and N_total are read in the cycle the old divider took its operands, and beta x N_total
  forms in 8 cycles. The quotient of 2^11 x beta x N_total by the divisor, plus one and halved,
  equals the old rounded quotient, and a quotient of 2^14 or more saturates K_P at 4095 as before.
* The error is held in 1/1024 counts (25 bits), because its six low bits in 1/65536 counts are
  always zero. Its product with the inverse is summed in base 4 from the multiples of the inverse,
  with three times the inverse (triple_q) formed beside the reciprocal.

N_total must hold from the start of the GainLow count to the cycle that registers the gain. In the
design it changes only when the registers apply a channel, which also clears the FLL.

The following table gives the generic cell count of the FLL alone from
``yosys -p "read_slang rtl/*.sv --top fll; synth -top fll; stat"``.

==================  ==========  =========
cells               before      after
==================  ==========  =========
flip-flops          331         385
logic               7,755       4,890
total               8,086       5,275
==================  ==========  =========

The next table gives the worst setup slack before placement on each group of u_fll endpoints. The
"before" column repeats the figures of the previous section (build/f2-flow).

==================================  ============  ============
endpoints                           before (ns)   after (ns)
==================================  ============  ============
u_fll.product_q                     5.07          6.27
u_fll.word_o                        6.38          6.44
u_fll.gain_q                        3.84          6.52
u_fll.low_bound_q, high_bound_q                   8.32
u_fll.shift_sum_q                                 8.50
u_fll.error_q                       8.13          9.36
u_fll.triple_q                                    9.91
u_fll.kp_rest_q                                   11.33
u_fll.kp_quotient_q                               11.84
u_fll.u_kp_divider.quotient_o       4.21
u_fll.u_kp_divider.divisor_q        7.53
==================================  ============  ============

No clk_ref path has less than 6.27 ns. The figures come from the floorplan of the run
``NUM_CORES=1 flow/run.sh build/f3-flow floorplan`` (synthesis 1 min 47 s), read with the read_db,
read_liberty and read_sdc lines of the previous section and::

    report_checks -path_delay max -path_group clk_ref -group_path_count 2000 \
      -endpoint_path_count 1 -format end

The equality of the outputs is checked by simulation, not formally. tests/cocotb/tb_fll_match.sv
runs the new FLL beside the version with parallel products (renamed fll_parallel in that file) on random channels,
beta, DCO gains, restarts, clears and resets, and compares the four outputs on every cycle. The
test test_fll_matches_parallel_version in tests/test_logic_units.py runs seeds 1 and 2 with 600
starts each. Seeds 1 to 3 with 1,500 starts each gave no mismatch in about 2.3 million cycles
(build/f3/match_final.log). Those runs saturated K_P 45 times and cleared the FLL in the cycle that
registers the gain 185 times. They were built and run with::

    iverilog -g2012 -s tb_fll_match -o tb_fll_match.vvp tests/cocotb/tb_fll_match.sv \
      rtl/fll.sv rtl/count_window.sv rtl/divider.sv
    vvp -n tb_fll_match.vvp +seed=N +runs=1500

The K_P arithmetic alone was also compared with the parallel formula in Python on 312,000 random
and boundary operands, with no difference. No routed figures exist yet for this version, because
the flow was run only to the floorplan.
