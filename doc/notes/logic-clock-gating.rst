==================================================
logic: idle blocks clocked through lock
==================================================

1. What was seen
================

The routed logic drew 12.4 mW at tt with the toggle rates of a locked logic run, against the
3 mW of the specification's project row (flow-logic-power.rst). Two thirds of it was the clock of
1,766 flip-flops at 50 MHz. The FLL, band search, count windows, registers, trim curve, monitor
window and bus snapshot held or reloaded their values in lock while their clocks ran on.

2. Cause
========

Each of these blocks held its state through a feedback multiplexer in front of a free-running
flip-flop, so every flip-flop's clock pin and the clock tree to it switched on every edge.

3. Fix
======

Every idle group now takes its clock through clock_gate, a wrapper of the kit's integrated clock
gate (sky130_fd_sc_hd__dlclkp_1). The wrapper holds the cell only under SYNTHESIS, which the flow's
read_slang defines. Icarus gets a latch and an AND gate in its place, with the gated clock in the
same time step as clk_i. The groups and their enables are listed below, with the sinks that the
flow's clock tree found behind each gate.

==================  ==================================================  ===========
group               clock runs while                                    flip-flops
==================  ==================================================  ===========
fll                 busy, a start or an apply                           437
band_search         its window counts, done is high, a start or apply   41
registers, control  an APB write, an apply or the restart pulse         68
registers, curve    that point loads (one gate for each of 7 points)    112
monitor_counter     a clear or the window's end                         58
bus_snapshot        the held copy or the destination copy loads         43 + 43
total                                                                   759
==================  ==================================================  ===========

The FLL's busy output covers its phase, the pending apply, done, its count window and every step
counter of its products and divisions. One register is an exception. error_q follows the count on
every enabled cycle and now stands still while the FLL is idle, but it is read only by a product,
which starts at least one window after the clock resumes. The FLL and band search also read a zero
count while idle, so that their window subtractors and the error's adder stand still in lock. The
curve points and the snapshot copies load on every gated edge and so lost their hold multiplexers.

The FLL was also reduced. The product's shift-add and the division's trial subtraction of K_P
share one adder, as do the error product's digit steps and its sign step, and the three rounded
corrections share one adder ahead of their shifts. Each shared adder takes its carry through a
low bit that is dropped. The following table gives the generic cells before and after, both
counted with the command below.

``yosys -p "read_liberty -lib sky130_fd_sc_hd__tt_025C_1v80.lib; read_slang --keep-hierarchy
rtl/*.sv --top boxtick_top; synth -top boxtick_top; stat"``

==================  ==========  =========
block               before      after
==================  ==========  =========
fll                 3,240       2,917
fll count window    199         227
band_search         112         127
registers           1,132       1,141
whole logic         11,485      11,266
==================  ==========  =========

The registers were not reduced. Most of their cells are the two 7-to-1 selections of the curve
(one by the channel for the trims' presets, one by the address for reads) and the read
multiplexer, and neither selection duplicates the other.

4. Checks
=========

tests/test_rtl_gate.py runs the gated logic and a copy with every clock free in Icarus on one seeded
stimulus of 24,000 reference cycles (two resets, restarts on new channels, APB writes and reads,
curve writes and a forced lock flag), and compares every output after every clk_ref and clk_ld
edge. In the copy, clock_gate.sv passes the clock whatever the enable, and the four gates that are
also load enables (the curve points, the monitor window and both snapshot copies) have their
enables put back into the flops. No line differed. A further copy whose FLL gate misses the apply
term must differ, and does. The same run counts the gated clocks' edges. The FLL and band search got
none while the loop ran, and the control registers only those of the APB writes.

``signoff sim signoff/boxtick.toml logic --out build/sim/s7-gate-logic`` (3 min 50 s) compared
408,150 ld cycles with no filter mismatch, reset_unknowns 0, monitor_windows 2, monitor_false_flags
0 and no loss of lock in the 2,000,000 resampled cycles. regulator_noise failed as before, with the
same figures (K_P 214, a loop gain of 0.0622 over the last five windows), and every other case
passed. ``python3 -m pytest -q tests/test_rtl*.py tests/test_logic*.py tests/test_model_logic*.py``
passed (153 passed, and the 6 listed misses of tests/test_rtl_loop.py).

The flow bench's run on commit 0552915 (doc/runs/flow.txt) routed clean and met timing. Its
figures are listed below beside those of the run before.

=================================  ==========  ==========
figure                             before      after
=================================  ==========  ==========
cells after synthesis              12,769      12,254
cells (fill and taps left out)     13,792      13,532
setup slack, slow corner           +0.09 ns    +0.15 ns
hold slack, fast corner            +0.09 ns    +0.10 ns
routing, antenna, unrouted         0, 0, 0     0, 0, 0
run time                           33.25 min   24.32 min
power at tt, locked activity       12.40 mW    9.36 mW
=================================  ==========  ==========

The following table splits the power at tt by group.

================  ==========  ==========
group             before      after
================  ==========  ==========
sequential        3.99 mW     2.39 mW
combinational     4.27 mW     4.16 mW
clock tree        4.16 mW     2.80 mW
total             12.40 mW    9.36 mW
================  ==========  ==========

The stages took 1.3 minutes for synthesis, 2.9 for floorplan and placement, 0.9 for the clock
tree, 2.8 for global route, 15.1 for detailed route (2,508 violations after the first iteration,
17 antenna violations repaired with 19 diodes) and 1.2 to finish. The power is still three times
the 3 mW of the specification's project row. The zero count of the idle FLL and band search
left the combinational part nearly where it was (4.27 to 4.16 mW), and the estimate was not split
by block.

5. Still open
=============

962 flip-flops remain clocked in lock (178 on clk_ref, 721 on clk_ld and 63 on clk_pre, as the
flow's clock tree counted them). Most of them are the filter, the two LMS, the regulator, the
decision statistics, the modulator and the Gray counts, which change on every edge. The other 132
are the synchronisers of the presets and the channel into clk_ld, which seldom change in lock. A gate on
them needs an enable in clk_ld, and one taken from the asynchronous data would sample it in the
gate's latch, so none was tried.
