*******************************************************************************
* cancel.spice  vernier delay lines and bang-bang detector
*******************************************************************************

*---------------------------------------------------------------- delay element
.subckt cancel_element vdd vss in out n1 vn

* input inverter, fast and unstarved
XMP1    n1      in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74 as=1.74 pd=12.58 ps=12.58          $ sharp set edge into the starved stage
XMN1    n1      in      vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58            $ reset edge, the line empties before the next div
Cw1     n1      vss     1.2f                                                                                             $ wire, 2 um

* starved output inverter
XMP2    out     n1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.8   l=0.15  ad=0.522 as=0.522 pd=4.18 ps=4.18          $ reset edge, the line empties before the next div
XMN2    out     n1      sn      vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15  ad=1.45 as=1.45 pd=10.58 ps=10.58          $ switch, small drop at 1.3 mA
XMNS    sn      vn      vss     vss  sky130_fd_pr__nfet_01v8  w=20    l=0.5   ad=5.8 as=5.8 pd=40.58 ps=40.58            $ W/L 40 against the trim diode, 10 um2 for matching
Cw2     out     vss     1.6f                                                                                             $ wire, 5 um

.ends cancel_element

*--------------------------------------------------------- starve bias and trim
.subckt cancel_trim vdd vss vp vn t7 t6 t5 t4 t3 t2 t1 t0

* Every trim bit adds diode width rather than current, so the element delay grows with
* the total width, coarse and fine alike, and the ratio of coarse step to fine step holds
* at every corner. A coarse step weighs 22 fine steps against the 31 of a fine range, so
* that the fine range passes the coarse step by 1 ps where the delay rises slowest with
* width (high codes at ss). Segments 6 and 7 are drawn 4 % and 6 % under their binary
* share, because the wide segments conduct more than the narrow ones.
XMPR    vn      vp      vdd     vdd  sky130_fd_pr__pfet_01v8  w=13    l=1     ad=3.77 as=3.77 pd=26.6 ps=26.6            $ 65 uA, 3.25x the reference
XMNB    vn      vn      vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58            $ W/L 2, fastest element, 58 ps at ss

* diode segments, each switched in at its drain
* A switch below the segment would leave its source floating while open.
XMN7    d7      vn      vss     vss  sky130_fd_pr__nfet_01v8  w=17.4  l=1     ad=5.046 as=5.046 pd=35.38 ps=35.38        $ W/L 17.4, 3.74 coarse units
XMN6    d6      vn      vss     vss  sky130_fd_pr__nfet_01v8  w=8.9   l=1     ad=2.581 as=2.581 pd=18.38 ps=18.38        $ W/L 8.9, 1.91 coarse units
XMN5    d5      vn      vss     vss  sky130_fd_pr__nfet_01v8  w=4.65  l=1     ad=1.349 as=1.349 pd=9.88 ps=9.88          $ W/L 4.65, one coarse unit
XMN4    d4      vn      vss     vss  sky130_fd_pr__nfet_01v8  w=3.33  l=1     ad=0.966 as=0.966 pd=7.24 ps=7.24          $ W/L 3.33
XMN3    d3      vn      vss     vss  sky130_fd_pr__nfet_01v8  w=1.664 l=1     ad=0.483 as=0.483 pd=3.91 ps=3.91          $ W/L 1.66
XMN2    d2      vn      vss     vss  sky130_fd_pr__nfet_01v8  w=0.832 l=1     ad=0.241 as=0.241 pd=2.24 ps=2.24          $ W/L 0.832
XMN1    d1      vn      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.01  ad=0.122 as=0.122 pd=1.42 ps=1.42          $ W/L 0.416
XMN0    d0      vn      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=2.02  ad=0.122 as=0.122 pd=1.42 ps=1.42          $ W/L 0.208, one fine step, under 0.5 ps
XMS7    vn      t7      d7      vss  sky130_fd_pr__nfet_01v8  w=16    l=0.15  ad=4.64 as=4.64 pd=32.58 ps=32.58          $ small drop at 55 uA
XMS6    vn      t6      d6      vss  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS5    vn      t5      d5      vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4    vn      t4      d4      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3    vn      t3      d3      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2    vn      t2      d2      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1    vn      t1      d1      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS0    vn      t0      d0      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
XMDC    vss     vn      vss     vss  sky130_fd_pr__nfet_01v8  w=10    l=10    ad=2.9 as=2.9 pd=20.6 ps=20.6              $ 0.8 pF holds vn while edges pass
Cw1     vn      vss     20.2f                                                                                            $ wire, 160 um
.ends cancel_trim

*---------------------------------------------------- sense-amplifier flip-flop
.subckt cancel_saff vdd vss clk data early late

* matched ramps of both edges
* The latch compares a slow copy of fb_d with an equal copy of ref_d while both are still
* rising, so the decision turns where the two edges cross whatever its own clock delay.
* Against a fixed mid-rail level it turned 60 ps late, the time the latch takes to sample.
XMF1    da      data    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.1 ps=3.1
XMF2    da      data    vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMF3    inp     da      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.3   ad=0.244 as=0.244 pd=2.26 ps=2.26          $ 100 ps ramp across the sampling time
XMF4    inp     da      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG1    ca      clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.365 as=0.365 pd=3.1 ps=3.1
XMG2    ca      clk     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG3    inm     ca      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.3   ad=0.244 as=0.244 pd=2.26 ps=2.26          $ 100 ps ramp across the sampling time
XMG4    inm     ca      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMF5    vss     data    vss     vss  sky130_fd_pr__nfet_01v8  w=4.5   l=0.15  ad=1.3 as=1.3 pd=9.58 ps=9.58              $ fb_d carries the clock load of ref_d
Cw1     inp     vss     1.4f                                                                                             $ wire, 3 um
Cw2     inm     vss     1.4f                                                                                             $ wire, 3 um

* StrongARM latch
XMT     tail    clk     vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1    xa      inp     tail    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.3   ad=0.58 as=0.58 pd=4.58 ps=4.58            $ L = 0.3 for offset
XMI2    xb      inm     tail    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.3   ad=0.58 as=0.58 pd=4.58 ps=4.58            $ L = 0.3 for offset
XMN1    oa      ob      xa      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2    ob      oa      xb      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1    oa      ob      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2    ob      oa      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1    oa      clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMR2    ob      clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMR3    xa      clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR4    xb      clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw3     oa      vss     1.4f                                                                                             $ wire, 3 um
Cw4     ob      vss     1.4f                                                                                             $ wire, 3 um

* NAND set-reset latch, holds through precharge
XMA1    qa      oa      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA2    qa      qb      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA3    qa      oa      ya      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA4    ya      qb      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB1    qb      ob      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB2    qb      qa      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB3    qb      ob      yb      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB4    yb      qa      vss     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* output drivers
XMO1    early   qb      vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 150 um route to the logic
XMO2    early   qb      vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3    late    qa      vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 150 um route to the logic
XMO4    late    qa      vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cancel_saff

*------------------------------------------------------------------ tap buffer
.subckt cancel_tap vdd vss tap out
* A small first stage keeps the load on the tap node low, and the second stage gives
* the first multiplexer gate a sharp edge. Only the set edge is timed, so each stage is
* sized for the device that carries it.
XMN1    x       tap     vss     vss  sky130_fd_pr__nfet_01v8  w=2.8   l=0.2   ad=0.812 as=0.812 pd=6.18 ps=6.18          $ set edge, 0.56 um2 for matching
XMP1    x       tap     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58            $ reset edge only
XMP2    out     x       vdd     vdd  sky130_fd_pr__pfet_01v8  w=14    l=0.2   ad=4.06 as=4.06 pd=28.58 ps=28.58          $ set edge into the first gate, 2.8 um2 for matching
XMN2    out     x       vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ reset edge only
Cw1     x       vss     0.8f                                                                                             $ wire, 1 um
.ends cancel_tap

*------------------------------------------------------------ multiplexer cell
.subckt cancel_mux vdd vss a b s sb out
* a passes while s is low, b while s is high
* The set edge alternates between rising and falling from level to level. Each device is
* sized for matching on the edge that it carries, with the drive to keep that edge sharp.
XMAP    m       s       a       vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15  ad=2.9 as=2.9 pd=20.58 ps=20.58            $ passes the rising edge, 1.5 um2 for matching
XMAN    m       sb      a       vss  sky130_fd_pr__nfet_01v8  w=9     l=0.15  ad=2.61 as=2.61 pd=18.58 ps=18.58          $ passes the falling edge, 1.35 um2 for matching
XMBP    m       sb      b       vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15  ad=2.9 as=2.9 pd=20.58 ps=20.58            $ as XMAP
XMBN    m       s       b       vss  sky130_fd_pr__nfet_01v8  w=9     l=0.15  ad=2.61 as=2.61 pd=18.58 ps=18.58          $ as XMAN
XMRP    out     m       vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  ad=3.48 as=3.48 pd=24.58 ps=24.58          $ restores every level, 1.8 um2 for matching
XMRN    out     m       vss     vss  sky130_fd_pr__nfet_01v8  w=12    l=0.15  ad=3.48 as=3.48 pd=24.58 ps=24.58          $ 1.8 um2 for matching, as XMRP
Cw1     m       vss     2.5f                                                                                             $ wire, 5 um
.ends cancel_mux

*---------------------------------------------------------------- output driver
.subckt cancel_drive vdd vss in out
XMP     out     in      vdd     vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15  ad=2.9 as=2.9 pd=20.58 ps=20.58            $ detector input and 30 um of route
XMN     out     in      vss     vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15  ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends cancel_drive
*------------------------------------------------------------ cancellation path
.subckt cancel vdd vss ref fb nr2 nr1 nr0 nf4 nf3 nf2 nf1 nf0 trim_r7 trim_r6 trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0 trim_f7 trim_f6 trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 iref_dl early late ref_buf ref_d fb_d

*---------------------------------------------------------------- input buffers
XMA1    ra      ref     vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2    ra      ref     vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3    ref_buf ra      vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ drives the logic clock input
XMA4    ref_buf ra      vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
* fb input, set by div and held while ref is high
* The fb line stays full until ref falls, so both lines are full when the selects move at ld
* and neither output can carry a runt. A line that emptied after div would need a reset edge
* under 100 ps an element at ss.
XMB1    fa      fb      vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58            $ set edge, as the ref inverter
XMB5    fa      fq      fh      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58            $ hold
XMB6    fh      ref_buf vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2    fa      fb      fp      vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58            $ release when ref falls
XMB7    fp      fq      vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB8    fp      ref_buf vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB9    fq      fa      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB10   fq      fa      vss     vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3    fbx     fa      vdd     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ dummy of the ref_buf driver
XMB4    fbx     fa      vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw1     ra      vss     2.2f                                                                                             $ wire, 10 um
Cw2     fa      vss     2.2f                                                                                             $ wire, 10 um
Cw3     fbx     vss     2.2f                                                                                             $ wire, 10 um
Cw7     fq      vss     1.2f                                                                                             $ wire, 2 um

*------------------------------------------------------------------ starve bias
* iref_dl from the bias block lands on a diode, and a 1:1 copy feeds both trims
XMR1    iref_dl iref_dl vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2    vp      iref_dl vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3    vp      vp      vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=1     ad=1.16 as=1.16 pd=8.58 ps=8.58            $ 20 uA reference for both lines
Xtr     vdd vss vp vnr trim_r7 trim_r6 trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0 cancel_trim
Xtf     vdd vss vp vnf trim_f7 trim_f6 trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 cancel_trim
Cw4     vp      vss     3.4f                                                                                             $ wire, 20 um

*-------------------------------------------- ref line, lead element and 8 taps
* The lead element gives tap 0 the same input edge as every later tap.
Xrel    vdd vss ra     ro0    rnl    vnr cancel_element
Xre0    vdd vss ro0     ro1     rn0     vnr cancel_element
Xre1    vdd vss ro1     ro2     rn1     vnr cancel_element
Xre2    vdd vss ro2     ro3     rn2     vnr cancel_element
Xre3    vdd vss ro3     ro4     rn3     vnr cancel_element
Xre4    vdd vss ro4     ro5     rn4     vnr cancel_element
Xre5    vdd vss ro5     ro6     rn5     vnr cancel_element
Xre6    vdd vss ro6     ro7     rn6     vnr cancel_element
Xre7    vdd vss ro7     ro8     rn7     vnr cancel_element
* load of a following element on the last element
XMrL1   rz      ro8     vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
XMrL2   rz      ro8     vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

*-------------------------------------------- fb line, lead element and 23 taps
Xfel    vdd vss fa     fo0    fnl    vnf cancel_element
Xfe0    vdd vss fo0     fo1     fn0     vnf cancel_element
Xfe1    vdd vss fo1     fo2     fn1     vnf cancel_element
Xfe2    vdd vss fo2     fo3     fn2     vnf cancel_element
Xfe3    vdd vss fo3     fo4     fn3     vnf cancel_element
Xfe4    vdd vss fo4     fo5     fn4     vnf cancel_element
Xfe5    vdd vss fo5     fo6     fn5     vnf cancel_element
Xfe6    vdd vss fo6     fo7     fn6     vnf cancel_element
Xfe7    vdd vss fo7     fo8     fn7     vnf cancel_element
Xfe8    vdd vss fo8     fo9     fn8     vnf cancel_element
Xfe9    vdd vss fo9     fo10    fn9     vnf cancel_element
Xfe10   vdd vss fo10    fo11    fn10    vnf cancel_element
Xfe11   vdd vss fo11    fo12    fn11    vnf cancel_element
Xfe12   vdd vss fo12    fo13    fn12    vnf cancel_element
Xfe13   vdd vss fo13    fo14    fn13    vnf cancel_element
Xfe14   vdd vss fo14    fo15    fn14    vnf cancel_element
Xfe15   vdd vss fo15    fo16    fn15    vnf cancel_element
Xfe16   vdd vss fo16    fo17    fn16    vnf cancel_element
Xfe17   vdd vss fo17    fo18    fn17    vnf cancel_element
Xfe18   vdd vss fo18    fo19    fn18    vnf cancel_element
Xfe19   vdd vss fo19    fo20    fn19    vnf cancel_element
Xfe20   vdd vss fo20    fo21    fn20    vnf cancel_element
Xfe21   vdd vss fo21    fo22    fn21    vnf cancel_element
Xfe22   vdd vss fo22    fo23    fn22    vnf cancel_element
* load of a following element on the last element
XMfL1   fz      fo23    vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
XMfL2   fz      fo23    vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

*--------------------------------------------------------------- select drivers
* Both polarities of every select come from equal local drivers. A transmission gate whose
* gate hangs on a weaker line passes its edge later, which shows as a step between tap groups.
* Each line carries up to 12 cells of gates (0.34 pF), settled well before the next edge.
XMSnr2a nr2b    nr2     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnr2b nr2b    nr2     vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnr2c nr2t    nr2b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnr2d nr2t    nr2b    vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnr1a nr1b    nr1     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnr1b nr1b    nr1     vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnr1c nr1t    nr1b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnr1d nr1t    nr1b    vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnr0a nr0b    nr0     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnr0b nr0b    nr0     vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnr0c nr0t    nr0b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnr0d nr0t    nr0b    vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnf4a nf4b    nf4     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnf4b nf4b    nf4     vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnf4c nf4t    nf4b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnf4d nf4t    nf4b    vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnf3a nf3b    nf3     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnf3b nf3b    nf3     vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnf3c nf3t    nf3b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnf3d nf3t    nf3b    vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnf2a nf2b    nf2     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnf2b nf2b    nf2     vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnf2c nf2t    nf2b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnf2d nf2t    nf2b    vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnf1a nf1b    nf1     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnf1b nf1b    nf1     vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnf1c nf1t    nf1b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnf1d nf1t    nf1b    vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnf0a nf0b    nf0     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnf0b nf0b    nf0     vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSnf0c nf0t    nf0b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSnf0d nf0t    nf0b    vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

*--------------------------------------------- ref tap multiplexer, 3 levels
* Every tap drives one buffer, so its load does not move with the select, and every
* path crosses the same number of cells.
Xrt0     vdd vss rn0     ru0     cancel_tap
Xrt1     vdd vss rn1     ru1     cancel_tap
Xrt2     vdd vss rn2     ru2     cancel_tap
Xrt3     vdd vss rn3     ru3     cancel_tap
Xrt4     vdd vss rn4     ru4     cancel_tap
Xrt5     vdd vss rn5     ru5     cancel_tap
Xrt6     vdd vss rn6     ru6     cancel_tap
Xrt7     vdd vss rn7     ru7     cancel_tap
Xrm1_0   vdd vss ru0     ru1     nr0t nr0b rm1_0   cancel_mux
Xrm1_1   vdd vss ru2     ru3     nr0t nr0b rm1_1   cancel_mux
Xrm1_2   vdd vss ru4     ru5     nr0t nr0b rm1_2   cancel_mux
Xrm1_3   vdd vss ru6     ru7     nr0t nr0b rm1_3   cancel_mux
Cwrm1_0 rm1_0   vss     2.8f                                                                                             $ wire, 14 um
Cwrm1_1 rm1_1   vss     2.8f                                                                                             $ wire, 14 um
Cwrm1_2 rm1_2   vss     2.8f                                                                                             $ wire, 14 um
Cwrm1_3 rm1_3   vss     2.8f                                                                                             $ wire, 14 um
Xrm2_0   vdd vss rm1_0   rm1_1   nr1t nr1b rm2_0   cancel_mux
Xrm2_1   vdd vss rm1_2   rm1_3   nr1t nr1b rm2_1   cancel_mux
Cwrm2_0 rm2_0   vss     4f                                                                                               $ wire, 26 um
Cwrm2_1 rm2_1   vss     4f                                                                                               $ wire, 26 um
Xrm3_0   vdd vss rm2_0   rm2_1   nr2t nr2b rm3_0   cancel_mux
Cwrm3_0 rm3_0   vss     1.2f                                                                                             $ wire, 2 um
Xrd     vdd vss rm3_0 ref_d cancel_drive

*---------------------------------------------- fb tap multiplexer, 5 levels
Xft0     vdd vss fn0     fu0     cancel_tap
Xft1     vdd vss fn1     fu1     cancel_tap
Xft2     vdd vss fn2     fu2     cancel_tap
Xft3     vdd vss fn3     fu3     cancel_tap
Xft4     vdd vss fn4     fu4     cancel_tap
Xft5     vdd vss fn5     fu5     cancel_tap
Xft6     vdd vss fn6     fu6     cancel_tap
Xft7     vdd vss fn7     fu7     cancel_tap
Xft8     vdd vss fn8     fu8     cancel_tap
Xft9     vdd vss fn9     fu9     cancel_tap
Xft10    vdd vss fn10    fu10    cancel_tap
Xft11    vdd vss fn11    fu11    cancel_tap
Xft12    vdd vss fn12    fu12    cancel_tap
Xft13    vdd vss fn13    fu13    cancel_tap
Xft14    vdd vss fn14    fu14    cancel_tap
Xft15    vdd vss fn15    fu15    cancel_tap
Xft16    vdd vss fn16    fu16    cancel_tap
Xft17    vdd vss fn17    fu17    cancel_tap
Xft18    vdd vss fn18    fu18    cancel_tap
Xft19    vdd vss fn19    fu19    cancel_tap
Xft20    vdd vss fn20    fu20    cancel_tap
Xft21    vdd vss fn21    fu21    cancel_tap
Xft22    vdd vss fn22    fu22    cancel_tap
* tap 23 does not exist, and its gate passes vss
Xfm1_0   vdd vss fu0     fu1     nf0t nf0b fm1_0   cancel_mux
Xfm1_1   vdd vss fu2     fu3     nf0t nf0b fm1_1   cancel_mux
Xfm1_2   vdd vss fu4     fu5     nf0t nf0b fm1_2   cancel_mux
Xfm1_3   vdd vss fu6     fu7     nf0t nf0b fm1_3   cancel_mux
Xfm1_4   vdd vss fu8     fu9     nf0t nf0b fm1_4   cancel_mux
Xfm1_5   vdd vss fu10    fu11    nf0t nf0b fm1_5   cancel_mux
Xfm1_6   vdd vss fu12    fu13    nf0t nf0b fm1_6   cancel_mux
Xfm1_7   vdd vss fu14    fu15    nf0t nf0b fm1_7   cancel_mux
Xfm1_8   vdd vss fu16    fu17    nf0t nf0b fm1_8   cancel_mux
Xfm1_9   vdd vss fu18    fu19    nf0t nf0b fm1_9   cancel_mux
Xfm1_10  vdd vss fu20    fu21    nf0t nf0b fm1_10  cancel_mux
Xfm1_11  vdd vss fu22    vss     nf0t nf0b fm1_11  cancel_mux
Cwfm1_0 fm1_0   vss     2.8f                                                                                             $ wire, 14 um
Cwfm1_1 fm1_1   vss     2.8f                                                                                             $ wire, 14 um
Cwfm1_2 fm1_2   vss     2.8f                                                                                             $ wire, 14 um
Cwfm1_3 fm1_3   vss     2.8f                                                                                             $ wire, 14 um
Cwfm1_4 fm1_4   vss     2.8f                                                                                             $ wire, 14 um
Cwfm1_5 fm1_5   vss     2.8f                                                                                             $ wire, 14 um
Cwfm1_6 fm1_6   vss     2.8f                                                                                             $ wire, 14 um
Cwfm1_7 fm1_7   vss     2.8f                                                                                             $ wire, 14 um
Cwfm1_8 fm1_8   vss     2.8f                                                                                             $ wire, 14 um
Cwfm1_9 fm1_9   vss     2.8f                                                                                             $ wire, 14 um
Cwfm1_10 fm1_10  vss     2.8f                                                                                             $ wire, 14 um
Cwfm1_11 fm1_11  vss     2.8f                                                                                             $ wire, 14 um
Xfm2_0   vdd vss fm1_0   fm1_1   nf1t nf1b fm2_0   cancel_mux
Xfm2_1   vdd vss fm1_2   fm1_3   nf1t nf1b fm2_1   cancel_mux
Xfm2_2   vdd vss fm1_4   fm1_5   nf1t nf1b fm2_2   cancel_mux
Xfm2_3   vdd vss fm1_6   fm1_7   nf1t nf1b fm2_3   cancel_mux
Xfm2_4   vdd vss fm1_8   fm1_9   nf1t nf1b fm2_4   cancel_mux
Xfm2_5   vdd vss fm1_10  fm1_11  nf1t nf1b fm2_5   cancel_mux
Cwfm2_0 fm2_0   vss     4f                                                                                               $ wire, 26 um
Cwfm2_1 fm2_1   vss     4f                                                                                               $ wire, 26 um
Cwfm2_2 fm2_2   vss     4f                                                                                               $ wire, 26 um
Cwfm2_3 fm2_3   vss     4f                                                                                               $ wire, 26 um
Cwfm2_4 fm2_4   vss     4f                                                                                               $ wire, 26 um
Cwfm2_5 fm2_5   vss     4f                                                                                               $ wire, 26 um
Xfm3_0   vdd vss fm2_0   fm2_1   nf2t nf2b fm3_0   cancel_mux
Xfm3_1   vdd vss fm2_2   fm2_3   nf2t nf2b fm3_1   cancel_mux
Xfm3_2   vdd vss fm2_4   fm2_5   nf2t nf2b fm3_2   cancel_mux
Cwfm3_0 fm3_0   vss     6.6f                                                                                             $ wire, 46 um
Cwfm3_1 fm3_1   vss     6.6f                                                                                             $ wire, 46 um
Cwfm3_2 fm3_2   vss     6.6f                                                                                             $ wire, 46 um
Xfm4_0   vdd vss fm3_0   fm3_1   nf3t nf3b fm4_0   cancel_mux
Xfm4_1   vdd vss fm3_2   vss     nf3t nf3b fm4_1   cancel_mux
Cwfm4_0 fm4_0   vss     7.6f                                                                                             $ wire, 54 um
Cwfm4_1 fm4_1   vss     7.6f                                                                                             $ wire, 54 um
Xfm5_0   vdd vss fm4_0   fm4_1   nf4t nf4b fm5_0   cancel_mux
Cwfm5_0 fm5_0   vss     1.2f                                                                                             $ wire, 2 um
Xfd     vdd vss fm5_0 fb_d cancel_drive
*--------------------------------------------------------------------- detector
Xsa    vdd vss ref_d fb_d early late cancel_saff
Cw5     ref_d   vss     4.6f                                                                                             $ wire, 30 um
Cw6     fb_d    vss     4.6f                                                                                             $ wire, 30 um

*------------------------------------------------- select and trim distribution
Cwnr2t  nr2t    vss     5.8f                                                                                             $ wire, 40 um
Cwnr1t  nr1t    vss     5.8f                                                                                             $ wire, 40 um
Cwnr0t  nr0t    vss     5.8f                                                                                             $ wire, 40 um
Cwnf4t  nf4t    vss     10.6f                                                                                            $ wire, 80 um
Cwnf3t  nf3t    vss     10.6f                                                                                            $ wire, 80 um
Cwnf2t  nf2t    vss     10.6f                                                                                            $ wire, 80 um
Cwnf1t  nf1t    vss     10.6f                                                                                            $ wire, 80 um
Cwnf0t  nf0t    vss     10.6f                                                                                            $ wire, 80 um
Cwnr2b  nr2b    vss     5.8f                                                                                             $ wire, 40 um
Cwnr1b  nr1b    vss     5.8f                                                                                             $ wire, 40 um
Cwnr0b  nr0b    vss     5.8f                                                                                             $ wire, 40 um
Cwnf4b  nf4b    vss     10.6f                                                                                            $ wire, 80 um
Cwnf3b  nf3b    vss     10.6f                                                                                            $ wire, 80 um
Cwnf2b  nf2b    vss     10.6f                                                                                            $ wire, 80 um
Cwnf1b  nf1b    vss     10.6f                                                                                            $ wire, 80 um
Cwnf0b  nf0b    vss     10.6f                                                                                            $ wire, 80 um

.ends cancel
