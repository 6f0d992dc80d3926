=====================================================
logic monitor: the testbench never met the S3 hazard
=====================================================

The logic testbench drove clk_pre at the DCO edge that moves ph[7], and the wrap counter's flops
update with no delay in Icarus, so every clk_ref sample paired the Johnson phase with the wrap count
of the same edge. The late copy of the wrap count in rtl/wrap_counter.sv was therefore never needed
by the cold start, lock and monitor cases, and a design without it passed them all. Only the unit
bench tests/cocotb/tb_wrap_counter.sv delayed the wrap clock.

The harness now delays clk_pre behind the Johnson state that clk_ref samples (Harness.set_pre_skew)
and lets the sampled state run up to one half-cycle ahead of the ph[7] level already driven. No
figure for the real skew is measured yet, because the logic has not been through the flow. The
monitor cases therefore use 7 DCO periods (7.8 to 11.7 ns from 900 to 600 MHz), the longest whole
number of periods inside the half prescaler cycle that the late copy can cover. A sample taken with
ph[7] high then nearly always pairs the new phase with the old count.

On a scratch copy of the RTL whose count used the wrap count alone, the monitor_quiet case at
16 + 19661 was run three ways (``python3 tests/cocotb/run_bench.py DIR --filter
'monitor_quiet/channel=n16_3'`` on the copy, 8 windows).

The following table gives the result of each run.

=====================  ==============================================================
skew                   scratch copy without the late wrap count
=====================  ==============================================================
none                   locked at 37.0 us, no flag, count within 0.8 of 1,024 x N
1 DCO period, 1.23 ns  locked at 37.0 us, no flag in 8 windows
7 DCO periods          no lock within the case's 120 us, every window flagged,
                       counts 127 to 1,508 above 1,024 x N
=====================  ==============================================================

With 7 periods the band search and FLL counts slip by 16 at one end, and the DCO ran away through
ACQ, from 0.8 % to 9 % above the channel over five windows. A skew near the design review's estimate
of about 1 ns (S3) reaches a window end only about once in 16 windows, so it would not show a
missing copy within a bench's run. On integer channels both ends of a window sample the same Johnson
phase, so the slip cancels and the monitor cases at 12 + 0 and 18 + 0 pass on the copy even with 7
periods. The fractional channel is the one that guards the late copy.

With the late copy in place and 7 periods of skew, the monitor cases lock at 37.0 us on every
channel and the count of each of the 96 locked windows is within 0.8 counts of 1,024 x N_total
(``signoff sim signoff/boxtick.toml logic --out build/sim/mon-logic``, 5 min 25 s).
