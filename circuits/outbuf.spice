*******************************************************************************
* outbuf.spice  four-stage tapered clock buffer into the spine
*******************************************************************************
.subckt outbuf vdd vss in out

*------------------------------------------------------------------ stage 1
XMP1    n1      in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=2.5    l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58              $ 5 fF on the DCO output
XMN1    n1      in      vss     vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58              $ P/N 2.5 keeps the duty centred
Cw1     in      vss     1.6f                                                                                                  $ 5 um route
Cw2     n1      vss     1.6f                                                                                                  $ 5 um route

*------------------------------------------------------------------ stage 2
XMP2    n2      n1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=10     l=0.15  nf=2  ad=1.450 as=2.900 pd=10.58 ps=21.16      $ taper of 4
XMN2    n2      n1      vss     vss  sky130_fd_pr__nfet_01v8  w=4      l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58              $ taper of 4
Cw3     n2      vss     2.2f                                                                                                  $ 10 um route

*------------------------------------------------------------------ stage 3
XMP3    n3      n2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=38     l=0.15  nf=4  ad=5.510 as=8.265 pd=39.16 ps=58.74      $ taper of 4
XMN3    n3      n2      vss     vss  sky130_fd_pr__nfet_01v8  w=15     l=0.15  nf=2  ad=2.175 as=4.350 pd=15.58 ps=31.16      $ taper of 4
Cw4     n3      vss     2.8f                                                                                                  $ 15 um route

*------------------------------------------------------------------ stage 4
XMP4    out     n3      vdd     vdd  sky130_fd_pr__pfet_01v8  w=150    l=0.15  nf=12 ad=21.750 as=25.375 pd=153.48 ps=179.06  $ 110 ps rise into 1 pF at ss
XMN4    out     n3      vss     vss  sky130_fd_pr__nfet_01v8  w=60     l=0.15  nf=6  ad=8.700 as=11.600 pd=61.74 ps=82.32     $ 100 ps fall into 1 pF at ss

.ends outbuf
