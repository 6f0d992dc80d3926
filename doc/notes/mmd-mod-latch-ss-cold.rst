=================================================
mmd: written modulus half applied at ss and -40 C
=================================================

The divider bench at ss, 1.71 V and -40 C (build/sim/dcoh-divider-ss-cold, again in
build/sim/mmdc-base-sscold), with the DCO at its fastest code (1118.5 MHz), stopped with "the
written modulus never appeared in the step run". In the step run the logic's flop writes 19
(mod = 7) through kit buffers just after an ld edge, and the following cycles counted 16, 16 and
16 input edges, so only mod2 took effect. The runs with a fixed modulus counted right, because a
fixed modulus is present from the operating point on and never has to be written into the
modulus latches.

The step deck was rerun by hand with the latch nodes saved (build/mmdc/debug, step.sp). While div
was high, p0, p1 and m2 rose to about 0.7 V within 200 ps and then crept up. The latch's keeper
was a plain inverter with L = 1 um devices, so it fought the transmission gate for the whole
window. At ss and -40 C the pass PMOS is weak, and its source (mod0) sagged to 1.55 V under the
current that flowed through the buffer, the pass gate and the keeper NMOS. m2 crossed the trip
point and reached 1.3 V before div fell. p0 and p1 reached only 0.92 and 0.96 V, so their keepers
pulled them back to 0 V as soon as the pass gate opened. Each later div pulse repeated this.

The keeper is now a clocked inverter whose series devices (gates div and divb) turn it off while
div is high, so nothing opposes the pass gate. In the same hand-run deck p0, p1 and m2 crossed
mid-supply 155-190 ps after div rose and reached 1.7 V before it fell, and the first cycle after
the write counted 19. The divider bench then gave 0 miscounts with mod_cycle = 1 at ss and -40 C
(build/sim/mmdc-divider-ss-cold), and also at tt, ss, ff and ff at 125 C with 1.89 and 1.71 V
(doc/runs/crossings_divider.txt). The extra gates on div add about 2 ps to div_delay_ps.
