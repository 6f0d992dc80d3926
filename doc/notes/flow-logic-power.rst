==================================================
flow: the locked logic draws 12.4 mW, not 3
==================================================

1. What was seen
================

The flow bench estimates the routed logic's power at tt (sky130_fd_sc_hd__tt_025C_1v80) with the
parasitics of 6_final.spef and the toggle rates of a locked run of the logic testbench on
16 + 19661/65536 (815 MHz). The run dumps boxtick_top from 2 us after lock for 10 us
(tests/cocotb/power_dump.sv). Each flip-flop that keeps its register's name takes that register
bit's toggle rate and duty, every input port its own, and each clock its measured period (clk_ref
20.04 ns, clk_ld 20.00 ns, clk_pre 19.65 ns). The estimate of the run in doc/runs/flow.txt is
given below.

================  ==========  ==========  ==========
group             internal    switching   total
================  ==========  ==========  ==========
sequential        3.84 mW     0.15 mW     3.99 mW
combinational     1.77 mW     2.50 mW     4.27 mW
clock tree        2.38 mW     1.79 mW     4.16 mW
total             7.99 mW     4.43 mW     12.40 mW
================  ==========  ==========  ==========

1,648 of the 1,766 flip-flops took a toggle rate. The mean was 0.082 transitions a reference
cycle. The other 118 take OpenSTA's default activity: 112 of them hold the trim curve, an unpacked
array that Icarus does not dump, and they hold still in lock.

2. Cause
========

Two thirds of the power is the clock: the tree and the flip-flops' clock pins, about 8 mW for
1,766 flip-flops clocked at 50 MHz, whatever their data do. The FLL, band search, registers and
monitor change little in lock, and their clocks run on.

3. Fix
======

None yet. The 3 mW of the specification's project row needs fewer clocked flip-flops in lock,
for example the FLL's and band search's clocks gated after ALIGN. The first runs of the bench stopped on
three bench errors, which were fixed in benches/flow.py: the cocotb runner replaces PYTHONPATH with
its own sys.path, it asks vvp for no dump file, and Icarus lists parameter values before the first
time of the dump. The delay cells (dlygate) are no longer taken for latches.

Clock gates on the FLL, band search, registers, trim curve, monitor window and bus snapshot
(logic-clock-gating.rst) stop 759 flip-flops in lock. The same bench's run on that logic estimated
9.36 mW (sequential 2.39 mW, combinational 4.16 mW, clock tree 2.80 mW), with 962 flip-flops still
clocked on every edge.
