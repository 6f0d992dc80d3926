*******************************************************************************
* mmd.spice  TSPC multi-modulus divider, 12 to 19
*******************************************************************************
.subckt mmd vdd vss in mod2 mod1 mod0 rst div ld

*------------------------------------------------------------------ reset
* rst is resampled on in so that every state leaves reset on the same edge.
* In every flop the clocked pull-up sits next to x. With the clock high it
* keeps the charge of the logic stack off x, which would otherwise corrupt y
* when an input falls during the high phase.
XMR1c   rst1x   in      rst1t   vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ clocked pull-up
XMR1p   rst1t   rst     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ inverter
XMR1n   rst1x   rst     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
XMR1e   rst1y   in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ slow precharge
XMR1f   rst1y   rst1x   rst1m   vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ evaluate
XMR1g   rst1m   in      vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ evaluate
XMR1h   rst1q   rst1y   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ one inverter load
XMR1i   rst1q   in      rst1k   vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ output stack
XMR1j   rst1k   rst1y   vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ output stack
XMR2p   rsts    rst1q   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ drives 6 gates
XMR2n   rsts    rst1q   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
XMR3p   rstb    rsts    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ drives 6 gates
XMR3n   rstb    rsts    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
Cw1     rst1x   vss     1.4f                                                                                                  $ 3 um route
Cw2     rst1y   vss     1.4f                                                                                                  $ 3 um route
Cw3     rst1q   vss     1.4f                                                                                                  $ 3 um route
Cw4     rstb    vss     4.6f                                                                                                  $ 30 um route
Cw5     rsts    vss     4.6f                                                                                                  $ 30 um route

*------------------------------------------------------------------ modulus latches
* Transparent while div is high. The logic moves mod just after ld, so the
* latches only ever see a settled code. The keeper is a clocked inverter that
* is off while div is high, because a ratioed keeper held the node near the
* trip point against the pass gate at ss and -40 C.
XML0s   mod0    div     p0      vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ pass gate
XML0t   mod0    divb    p0      vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ pass gate, full high level
XML0p   p0b     p0      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ four gates
XML0n   p0b     p0      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
XML0q   p0t     p0b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ clocked keeper, min
XML0u   p0      div     p0t     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ off while div is high, min
XML0v   p0      divb    p0s     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ off while div is high, min
XML0r   p0s     p0b     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ clocked keeper, min
XML1s   mod1    div     p1      vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as bit 0
XML1t   mod1    divb    p1      vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as bit 0
XML1p   p1b     p1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as bit 0
XML1n   p1b     p1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as bit 0
XML1q   p1t     p1b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as bit 0
XML1u   p1      div     p1t     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as bit 0
XML1v   p1      divb    p1s     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as bit 0
XML1r   p1s     p1b     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as bit 0
XML2s   mod2    div     m2      vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as bit 0
XML2t   mod2    divb    m2      vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as bit 0
XML2p   m2b     m2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as bit 0
XML2n   m2b     m2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as bit 0
XML2q   m2t     m2b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as bit 0
XML2u   m2      div     m2t     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as bit 0
XML2v   m2      divb    m2s     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as bit 0
XML2r   m2s     m2b     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as bit 0
XML3p   divb    div     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ three pass gates, three keepers
XML3n   divb    div     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
Cw6     divb    vss     2.8f                                                                                                  $ 15 um route
Cw7     p0      vss     3.4f                                                                                                  $ 20 um route
Cw8     p0b     vss     3.4f                                                                                                  $ 20 um route
Cw9     p1      vss     3.4f                                                                                                  $ 20 um route
Cw10    p1b     vss     3.4f                                                                                                  $ 20 um route
Cw11    m2      vss     1.7f                                                                                                  $ 6 um route
Cw12    m2b     vss     2.8f                                                                                                  $ 15 um route

*------------------------------------------------------------------ cell 1, state a1b
XMA1c   a1x     in      a1t     vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ clocked pull-up, two in series
XMA1p   a1t     a1b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ NAND2
XMA1q   a1t     b1b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ NAND2
XMA1n   a1x     a1b     a1s     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ stack of two
XMA1o   a1s     b1b     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ stack of two
XMA1e   a1y     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ weak, so y stays low past the clock fall
XMA1f   a1y     a1x     a1m     vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ fast evaluate
XMA1g   a1m     in      vss     vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ fast evaluate
XMA1h   a1b     a1y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.5    l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58              $ a1 inverter and the strobe clock
XMA1i   a1b     in      a1k     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ output stack
XMA1j   a1k     a1y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ output stack
Cw13    a1x     vss     1.4f                                                                                                  $ 3 um route
Cw14    a1y     vss     1.4f                                                                                                  $ 3 um route
Cw15    a1b     vss     2.8f                                                                                                  $ 15 um route

*------------------------------------------------------------------ cell 1, state b1b
XMB1c   b1x     in      b1t     vdd  sky130_fd_pr__pfet_01v8  w=1.5    l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58              $ clocked pull-up, three in series
XMB1r   b1u     rsts    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.5    l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58              $ reset cut, in series
XMB1p   b1t     a2b     b1u     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ NAND5, parallel
XMB1q   b1t     b2b     b1u     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ NAND5, parallel
XMB1u   b1t     a1      b1u     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ NAND5, parallel
XMB1v   b1t     w2      b1u     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ NAND5, parallel
XMB1w   b1t     p0      b1u     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ NAND5, parallel
XMB1n   b1x     a1      b1s1    vss  sky130_fd_pr__nfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ stack of five, a1 on top isolates x
XMB1o   b1s1    a2b     b1s2    vss  sky130_fd_pr__nfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ stack of five
XMB1k   b1s2    b2b     b1s3    vss  sky130_fd_pr__nfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ stack of five
XMB1l   b1s3    w2      b1s4    vss  sky130_fd_pr__nfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ stack of five
XMB1m   b1s4    p0      vss     vss  sky130_fd_pr__nfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ stack of five
XMB1s   b1x     rsts    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ synchronous reset, b1b low
XMB1e   b1y     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as a1b
XMB1f   b1y     b1x     b1m     vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ as a1b
XMB1g   b1m     in      vss     vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ as a1b
XMB1h   b1b     b1y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ light load
XMB1i   b1b     in      b1k     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ light load
XMB1j   b1k     b1y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ light load
Cw16    b1x     vss     1.4f                                                                                                  $ 3 um route
Cw17    b1y     vss     1.4f                                                                                                  $ 3 um route
Cw18    b1b     vss     2.2f                                                                                                  $ 10 um route

*------------------------------------------------------------------ cell 1, end of cycle e1b
XMG1p   g1      b1b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ OAI21 of b1b, a1b and p0
XMG1q   g1v     a1b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ OAI21 series pull-up
XMG1u   g1      p0      g1v     vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ OAI21 series pull-up
XMG1n   g1      b1b     g1s     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ OAI21
XMG1o   g1s     a1b     vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ OAI21
XMG1k   g1s     p0      vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ OAI21
XME1c   e1x     in      e1t     vdd  sky130_fd_pr__pfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ clocked pull-up
XME1p   e1t     g1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ NAND5, parallel
XME1q   e1t     a2b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ NAND5, parallel
XME1u   e1t     b2b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ NAND5, parallel
XME1v   e1t     w2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ NAND5, parallel
XME1r   e1t     rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ synchronous reset, e1b high
XME1n   e1x     g1      e1s1    vss  sky130_fd_pr__nfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ stack of five, g1 on top isolates x
XME1o   e1s1    a2b     e1s2    vss  sky130_fd_pr__nfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ stack of five
XME1k   e1s2    b2b     e1s3    vss  sky130_fd_pr__nfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ stack of five
XME1l   e1s3    w2      e1s4    vss  sky130_fd_pr__nfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ stack of five
XME1m   e1s4    rstb    vss     vss  sky130_fd_pr__nfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ stack of five, reset cut
XME1e   e1y     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as a1b
XME1f   e1y     e1x     e1m     vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ as a1b
XME1g   e1m     in      vss     vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ as a1b
XME1h   e1b     e1y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ drives div inverter
XME1i   e1b     in      e1k     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ output stack
XME1j   e1k     e1y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ output stack
Cw19    g1      vss     1.7f                                                                                                  $ 6 um route
Cw20    e1x     vss     1.5f                                                                                                  $ 4 um route
Cw21    e1y     vss     1.4f                                                                                                  $ 3 um route
Cw22    e1b     vss     1.6f                                                                                                  $ 5 um route

*------------------------------------------------------------------ cell 1 buffers
XMI1p   a1      a1b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=2      l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58              $ clock of cell 2, 10 gates
XMI1n   a1      a1b     vss     vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ clock of cell 2
XMI3p   div     e1b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=3      l=0.15  ad=0.870 as=0.870 pd=6.58 ps=6.58              $ fb input of cancel, 60 um route
XMI3n   div     e1b     vss     vss  sky130_fd_pr__nfet_01v8  w=1.5    l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58              $ fb input of cancel
Cw23    a1      vss     4.0f                                                                                                  $ 25 um route
Cw24    div     vss     2.4f                                                                                                  $ 12 um route

*------------------------------------------------------------------ cell 2, state a2b
XMA2c   a2x     a1      a2t     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as a1b, half rate
XMA2p   a2t     a2b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ NAND2
XMA2q   a2t     b2b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ NAND2
XMA2n   a2x     a2b     a2s     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ stack of two
XMA2o   a2s     b2b     vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ stack of two
XMA2e   a2y     a1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ slow precharge
XMA2f   a2y     a2x     a2m     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ fast evaluate
XMA2g   a2m     a1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ fast evaluate
XMA2h   a2b     a2y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.5    l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58              $ into two stacks of cell 1
XMA2i   a2b     a1      a2k     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ output stack
XMA2j   a2k     a2y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ output stack
XMA2r   a2b     rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ reset, wins while a1 is low
Cw25    a2x     vss     1.4f                                                                                                  $ 3 um route
Cw26    a2y     vss     1.4f                                                                                                  $ 3 um route
Cw27    a2b     vss     3.4f                                                                                                  $ 20 um route

*------------------------------------------------------------------ cell 2, state b2b
XMB2c   b2x     a1      b2t     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as a1b
XMB2p   b2t     a2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ NAND3
XMB2q   b2t     p1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ NAND3
XMB2u   b2t     w2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ NAND3
XMB2n   b2x     a2      b2s1    vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ stack of three
XMB2o   b2s1    w2      b2s2    vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ stack of three
XMB2k   b2s2    p1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ stack of three
XMB2e   b2y     a1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ slow precharge
XMB2f   b2y     b2x     b2m     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ fast evaluate
XMB2g   b2m     a1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ fast evaluate
XMB2h   b2b     b2y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.5    l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58              $ into two stacks of cell 1
XMB2i   b2b     a1      b2k     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ output stack
XMB2j   b2k     b2y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ output stack
XMB2r   b2b     rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ reset, wins while a1 is low
Cw28    b2x     vss     1.4f                                                                                                  $ 3 um route
Cw29    b2y     vss     1.4f                                                                                                  $ 3 um route
Cw30    b2b     vss     3.4f                                                                                                  $ 20 um route

*------------------------------------------------------------------ cell 2 buffer
XMI4p   a2      a2b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ clock of the upper counter
XMI4n   a2      a2b     vss     vss  sky130_fd_pr__nfet_01v8  w=0.5    l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58              $ clock of the upper counter
Cw31    a2      vss     3.4f                                                                                                  $ 20 um route

*------------------------------------------------------------------ upper counter, 3 or 4
XMU1c   aux     a2      aut     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ clocked pull-up
XMU1p   auv     u2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ series branch
XMU1q   aut     u1      auv     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ series branch
XMU1u   aut     m2b     auv     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ series branch
XMU1n   aux     u2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
XMU1o   aux     u1      aus     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ stack of two
XMU1k   aus     m2b     vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ stack of two
XMU1e   auy     a2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ slow precharge
XMU1f   auy     aux     aum     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ quarter rate
XMU1g   aum     a2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ quarter rate
XMU1h   u1      auy     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ quarter rate
XMU1i   u1      a2      auk     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ quarter rate
XMU1j   auk     auy     vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ quarter rate
XMU1r   u1      rsts    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ reset, wins while a2 is low
XMU2c   bux     a2      but     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ clocked pull-up
XMU2p   but     u1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ inverter
XMU2n   bux     u1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
XMU2e   buy     a2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ slow precharge
XMU2f   buy     bux     bum     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ quarter rate
XMU2g   bum     a2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ quarter rate
XMU2h   u2b     buy     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ quarter rate
XMU2i   u2b     a2      buk     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ quarter rate
XMU2j   buk     buy     vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ quarter rate
XMU2r   u2b     rsts    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ reset, wins while a2 is low
XMU3p   u2      u2b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ three gates
XMU3n   u2      u2b     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
XMU4p   w2s     u1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ NOR2, series pull-up
XMU4q   w2      u2b     w2s     vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ NOR2, series pull-up
XMU4n   w2      u1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
XMU4o   w2      u2b     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
Cw32    aux     vss     1.4f                                                                                                  $ 3 um route
Cw33    auy     vss     1.4f                                                                                                  $ 3 um route
Cw34    u1      vss     2.8f                                                                                                  $ 15 um route
Cw35    bux     vss     1.4f                                                                                                  $ 3 um route
Cw36    buy     vss     1.4f                                                                                                  $ 3 um route
Cw37    u2b     vss     2.2f                                                                                                  $ 10 um route
Cw38    u2      vss     2.8f                                                                                                  $ 15 um route
Cw39    w2      vss     4.0f                                                                                                  $ 25 um route

*------------------------------------------------------------------ load strobe
* Clocked by a1b, which rises on the even input edges after div, so ld is
* high over input periods 4 and 5 of every cycle. a2b enters at the second
* stage because it settles less than one input period before the clock.
XMD1c   ldx     a1b     ldt     vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ clocked pull-up, three in series
XMD1p   ldv     u1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ NOR2
XMD1q   ldt     u2      ldv     vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ NOR2
XMD1n   ldx     u1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
XMD1o   ldx     u2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
XMD1e   ldy     a1b     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ slow precharge
XMD1f   ldy     ldx     ldm     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ stack of three
XMD1k   ldm     a2b     ldn2    vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ stack of three, a2b settles before a1b rises
XMD1g   ldn2    a1b     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ stack of three
XMD1r   ldy     rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ reset, holds ld low
XMD1h   ldq     ldy     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ one inverter load
XMD1i   ldq     a1b     ldk     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ output stack
XMD1j   ldk     ldy     vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ output stack
XMI5p   ldn     ldq     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ isolates the dynamic node
XMI5n   ldn     ldq     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
XMI6p   ld      ldn     vdd     vdd  sky130_fd_pr__pfet_01v8  w=2.5    l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58              $ clock of the logic, 150 um route
XMI6n   ld      ldn     vss     vss  sky130_fd_pr__nfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ clock of the logic
Cw40    ldx     vss     1.4f                                                                                                  $ 3 um route
Cw41    ldy     vss     1.4f                                                                                                  $ 3 um route
Cw42    ldq     vss     1.4f                                                                                                  $ 3 um route
Cw43    ldn     vss     1.4f                                                                                                  $ 3 um route
Cw44    ld      vss     2.0f                                                                                                  $ 8 um route

*------------------------------------------------------------------ input clock
Cw45    in      vss     3.4f                                                                                                  $ 20 um route

.ends mmd
