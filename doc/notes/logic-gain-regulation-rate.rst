=================================================
logic: 13 % sign-change target lowers K_P by half
=================================================

In 20,000-cycle behavioural runs (seeds 1 to 3, GearWindow = 16, DCO wander 2.2 ps a reference
cycle, ideal lines quantized to T_v/128), the gain regulator moved K_P from 154 to between 63 and 70
(in 1/16 of a fine-word LSB), that is from 30 ppm to 12 to 14 ppm. The rms time difference at the
detector over the last 4,096 cycles was then 10.8 to 12.9 ps. With K_P held at 154 the sign-change
rate is 23 to 26 % and the rms is 7.1 to 7.4 ps. With the target raised in a scratch copy so that
K_P only grows, K_P reached 471 after 19 windows, the rate was 33 % and the rms 5.2 to 5.3 ps.

In this loop the quantization residue of the lines (up to T_v/256 either way) and the one-cycle
decision register add sign changes that the 13 % figure does not allow for, so holding 13 % gives a
lower bandwidth than intended. The regulator follows the architecture as written. The target is left
open until the model checks the rate against bandwidth with the same residue and loop delay.

The regulator has since been removed from the datapath. K_P enters as kp_i, scaled by the start-up
sequence from the DCO gain that the FLL measures, so the bandwidth no longer depends on the decisions'
sign-change rate.
