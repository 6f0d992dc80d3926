=================================================
logic control: the FLL takes 13.7 us, not 10.4 us
=================================================

The FLL measures the DCO gain with two 128-cycle counts and then corrects the fine word after counts
of 64, 64 and 256 cycles. The counts alone take 640 reference cycles (12.8 us), already more than the
10.4 us that the start-up budget gives the FLL. In the RTL each count also waits 8 cycles after its
word changes, because the word crosses into clk_ld through two flops, passes the fine dither's
register and reaches the DAC about four ld cycles after it was written, and a count sample reads the
DCO about three cycles late. The FLL then takes 685 cycles (13.7 us). In the logic testbench
(tests/cocotb, plants built from the landing's block figures) TRACK begins 23.8 to 29.7 us after
reset over the twelve cold starts.

No change was made in the logic, because a shorter wait would count the old word. The start-up budget
must carry 13.7 us for the FLL, and the model's start-up sequence must wait 8 cycles before each
count, as the RTL does, for its cold-start figure to describe this logic.
