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
inputs included. The worst clk_ref path is
now the gain's clamp (u_registers.nfrac_o to u_fll.gain_q, 3.84 ns). clk_pre is unchanged at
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
