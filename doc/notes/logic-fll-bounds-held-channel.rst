=====================================================================
logic: the FLL's serial gain bounds differed after a channel change
=====================================================================

The first comparison of the reduced FLL with its parallel-arithmetic version (tests/cocotb/tb_fll_match.sv,
seeds 1 to 3 with 1,500 runs each) found gain_o wrong in 638 to 1,595 cycles a seed, every time
just after the testbench changed the channel. The testbench changed n_total_i one cycle before it
asserted clear_i, sometimes in the cycle that registers the gain. The parallel FLL forms the
bounds from n_total_i in that cycle, whereas the reduced FLL forms them during the GainLow count,
so the two clamped the gain to different bounds.

In the design n_total_i changes only when the registers apply a channel, at the end of the cycle
that asserts the FLL's clear_i, so the bounds formed during the count always match. The testbench
now changes the channel in the same way, after the clear, and the three seeds show no mismatch in
about 2.3 million cycles. The condition that n_total_i holds from the start of the GainLow count to
its gain is stated beside the shift-add products in rtl/fll.sv. beta_i is still read in the cycle
the K_P division starts, as before, because it can be written at any time.
