=========================================
dline: probe run too short at ss and cold
=========================================

A probe run launches one edge from the operating point and reads every tap inside the block. It
stopped 6 ns after the edge. At ss with 1.71 V and -40 C (signoff sim, --corner ss --at
temp=-40 --samples 0) the bench failed on its second probe, both lines at code 255, with
"fn18 has no rising edge": the unit delay there is above 300 ps, and the edge had not reached
tap 18 when the run stopped.

The probe now runs 14 ns, and each tap's edge is looked for over the whole reference period.
At 300 ps an element the edge leaves tap 22 after 7.2 ns, and the fb line is held full until
ref falls at 10 ns, so no reset edge enters the window.
