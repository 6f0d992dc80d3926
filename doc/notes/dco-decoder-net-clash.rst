==============================================
dco: thermometer lines shorted to tail nodes
==============================================

The first netlist of the decoded DAC named its thermometer lines t1 to t15, which put lines 1 to 3
on the tail nodes t1, t2 and t3 of the ring stages. In a four-code probe of bias and dco (ss at
1.71 V and -40 C) the frequency fell as the fine code rose: band 0 ran at 1024.6 MHz at fine 0 and
952.1 MHz at fine 1023. An operating point at tt showed unit 1 with its drain at 2 nV at fine 1023,
because its ring switch took its gate from a tail node near 0.06 V.

The lines are now th1 to th15 and their complements thb1 to thb15. The same probe then gave 964.9
MHz at fine 0 and 1077.6 MHz at fine 1023.
