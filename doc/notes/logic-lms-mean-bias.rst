===================================================
logic: LMS stepped a line that needed no correction
===================================================

In a 20,000-cycle behavioural run with both lines exactly trimmed, trim_r moved from 144 to 143
(0.5 ps too short), and in the runs with a tau_f error trim_r also took one wrong step. Each LMS kept
the mean of its code with 8 fraction bits and updated it by the truncated difference over 256. The
truncation left the mean half a code low, so every run of same-sign decisions added to the
correlation as if the line were mistrimmed.

The mean now keeps 16 fraction bits, and the bias is below 0.01 of a code. In the same runs the
trims stay at their presets when the lines are right, and from a 3 % error in either unit delay the
trim ends within one step of the ideal code with the right sign. LmsThreshold was raised from 512 to
1024 because at 512 a trimmed line still took a stray step and came back within 20,000 cycles.
