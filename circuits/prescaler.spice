*******************************************************************************
* prescaler.spice  eight-stage TSPC Johnson counter, divide by 16
*******************************************************************************
.subckt prescaler vdd vss in rst ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0

*------------------------------------------------------------------ reset
* rst clears the counter by shifting zeros in at stage 0, so it must stay high
* for eight input edges with the clock running. The clocked pull-up of each
* stage sits next to x, so a data input that falls while in is high cannot
* share charge onto x.
XMR1p   rstb    rst     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ one gate
XMR1n   rstb    rst     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
Cw1     rstb    vss     2.2f                                                                                                  $ 10 um route

*------------------------------------------------------------------ stage 0
XM0c    s0x     in      s0t     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ clocked pull-up, two in series
XM0p    s0t     q7      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ NAND2, inverted feedback from q7
XM0q    s0t     rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ NAND2
XM0n    s0x     q7      s0s     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ stack of two
XM0o    s0s     rstb    vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ stack of two
XM0e    s0y     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ weak, so y stays low past the clock fall
XM0f    s0y     s0x     s0m     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ fast evaluate
XM0g    s0m     in      vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ fast evaluate
XM0h    q0      s0y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ inverter and next stage
XM0i    q0      in      s0k     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ output stack
XM0j    s0k     s0y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ output stack
XM0u    ph0     q0      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ 150 um route to the logic
XM0v    ph0     q0      vss     vss  sky130_fd_pr__nfet_01v8  w=0.6    l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78              $ 150 um route to the logic
Cw2     s0x     vss     1.4f                                                                                                  $ 3 um route
Cw3     s0y     vss     1.4f                                                                                                  $ 3 um route
Cw4     q0      vss     1.5f                                                                                                  $ 4 um route
Cw5     ph0     vss     2.0f                                                                                                  $ 8 um route

*------------------------------------------------------------------ stage 1
XM1c    s1x     in      s1t     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ clocked pull-up
XM1p    s1t     ph0     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ inverter
XM1n    s1x     ph0     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ min
XM1e    s1y     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 0
XM1f    s1y     s1x     s1m     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM1g    s1m     in      vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM1h    q1      s1y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as stage 0
XM1i    q1      in      s1k     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM1j    s1k     s1y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM1u    ph1     q1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ as stage 0
XM1v    ph1     q1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.6    l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78              $ as stage 0
Cw6     s1x     vss     1.4f                                                                                                  $ 3 um route
Cw7     s1y     vss     1.4f                                                                                                  $ 3 um route
Cw8     q1      vss     1.5f                                                                                                  $ 4 um route
Cw9     ph1     vss     2.0f                                                                                                  $ 8 um route

*------------------------------------------------------------------ stage 2
XM2c    s2x     in      s2t     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 1
XM2p    s2t     ph1     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 1
XM2n    s2x     ph1     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 1
XM2e    s2y     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 0
XM2f    s2y     s2x     s2m     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM2g    s2m     in      vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM2h    q2      s2y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as stage 0
XM2i    q2      in      s2k     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM2j    s2k     s2y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM2u    ph2     q2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ as stage 0
XM2v    ph2     q2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.6    l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78              $ as stage 0
Cw10    s2x     vss     1.4f                                                                                                  $ 3 um route
Cw11    s2y     vss     1.4f                                                                                                  $ 3 um route
Cw12    q2      vss     1.5f                                                                                                  $ 4 um route
Cw13    ph2     vss     2.0f                                                                                                  $ 8 um route

*------------------------------------------------------------------ stage 3
XM3c    s3x     in      s3t     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 1
XM3p    s3t     ph2     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 1
XM3n    s3x     ph2     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 1
XM3e    s3y     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 0
XM3f    s3y     s3x     s3m     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM3g    s3m     in      vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM3h    q3      s3y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as stage 0
XM3i    q3      in      s3k     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM3j    s3k     s3y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM3u    ph3     q3      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ as stage 0
XM3v    ph3     q3      vss     vss  sky130_fd_pr__nfet_01v8  w=0.6    l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78              $ as stage 0
Cw14    s3x     vss     1.4f                                                                                                  $ 3 um route
Cw15    s3y     vss     1.4f                                                                                                  $ 3 um route
Cw16    q3      vss     1.5f                                                                                                  $ 4 um route
Cw17    ph3     vss     2.0f                                                                                                  $ 8 um route

*------------------------------------------------------------------ stage 4
XM4c    s4x     in      s4t     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 1
XM4p    s4t     ph3     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 1
XM4n    s4x     ph3     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 1
XM4e    s4y     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 0
XM4f    s4y     s4x     s4m     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM4g    s4m     in      vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM4h    q4      s4y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as stage 0
XM4i    q4      in      s4k     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM4j    s4k     s4y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM4u    ph4     q4      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ as stage 0
XM4v    ph4     q4      vss     vss  sky130_fd_pr__nfet_01v8  w=0.6    l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78              $ as stage 0
Cw18    s4x     vss     1.4f                                                                                                  $ 3 um route
Cw19    s4y     vss     1.4f                                                                                                  $ 3 um route
Cw20    q4      vss     1.5f                                                                                                  $ 4 um route
Cw21    ph4     vss     2.0f                                                                                                  $ 8 um route

*------------------------------------------------------------------ stage 5
XM5c    s5x     in      s5t     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 1
XM5p    s5t     ph4     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 1
XM5n    s5x     ph4     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 1
XM5e    s5y     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 0
XM5f    s5y     s5x     s5m     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM5g    s5m     in      vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM5h    q5      s5y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as stage 0
XM5i    q5      in      s5k     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM5j    s5k     s5y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM5u    ph5     q5      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ as stage 0
XM5v    ph5     q5      vss     vss  sky130_fd_pr__nfet_01v8  w=0.6    l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78              $ as stage 0
Cw22    s5x     vss     1.4f                                                                                                  $ 3 um route
Cw23    s5y     vss     1.4f                                                                                                  $ 3 um route
Cw24    q5      vss     1.5f                                                                                                  $ 4 um route
Cw25    ph5     vss     2.0f                                                                                                  $ 8 um route

*------------------------------------------------------------------ stage 6
XM6c    s6x     in      s6t     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 1
XM6p    s6t     ph5     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 1
XM6n    s6x     ph5     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 1
XM6e    s6y     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 0
XM6f    s6y     s6x     s6m     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM6g    s6m     in      vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM6h    q6      s6y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as stage 0
XM6i    q6      in      s6k     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM6j    s6k     s6y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM6u    ph6     q6      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ as stage 0
XM6v    ph6     q6      vss     vss  sky130_fd_pr__nfet_01v8  w=0.6    l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78              $ as stage 0
Cw26    s6x     vss     1.4f                                                                                                  $ 3 um route
Cw27    s6y     vss     1.4f                                                                                                  $ 3 um route
Cw28    q6      vss     1.5f                                                                                                  $ 4 um route
Cw29    ph6     vss     2.0f                                                                                                  $ 8 um route

*------------------------------------------------------------------ stage 7
XM7c    s7x     in      s7t     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 1
XM7p    s7t     ph6     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 1
XM7n    s7x     ph6     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 1
XM7e    s7y     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42              $ as stage 0
XM7f    s7y     s7x     s7m     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM7g    s7m     in      vss     vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15  ad=0.189 as=0.189 pd=1.88 ps=1.88              $ as stage 0
XM7h    q7      s7y     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26              $ as stage 0
XM7i    q7      in      s7k     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM7j    s7k     s7y     vss     vss  sky130_fd_pr__nfet_01v8  w=0.55   l=0.15  ad=0.160 as=0.160 pd=1.68 ps=1.68              $ as stage 0
XM7u    ph7     q7      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.2    l=0.15  ad=0.348 as=0.348 pd=2.98 ps=2.98              $ as stage 0
XM7v    ph7     q7      vss     vss  sky130_fd_pr__nfet_01v8  w=0.6    l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78              $ as stage 0
Cw30    s7x     vss     1.4f                                                                                                  $ 3 um route
Cw31    s7y     vss     1.4f                                                                                                  $ 3 um route
Cw32    q7      vss     3.4f                                                                                                  $ 20 um route
Cw33    ph7     vss     2.0f                                                                                                  $ 8 um route

*------------------------------------------------------------------ input clock
Cw34    in      vss     4.6f                                                                                                  $ 30 um route

.ends prescaler
