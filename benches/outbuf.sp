* outbuf.sp  clock buffer into the 1 pF spine at 900 MHz, driven like the DCO
*******************************************************************************

*------------------------------------------------------------------ DCO output stage
* A copy of the DCO's own output pair, so that outbuf sees the edges and drive strength of
* the real block. Its input is a ring node: a source with slow edges through the node's
* own impedance (the stage's 1 kohm of on-resistance into 30 fF).
.subckt dco_tap vdd vss n3 out
XMB1    b1      n3      vss     vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2    b1      n3      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.5    l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB3    out     b1      vss     vss  sky130_fd_pr__nfet_01v8  w=2      l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4    out     b1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=5      l=0.15  ad=1.45 as=1.45 pd=10.58 ps=10.58
Cwbuf   b1      vss     1.6f
Cwout   out     vss     1.6f
.ends dco_tap

*------------------------------------------------------------------ supply and source
Vdd     vdd     0       {vdd}
Vdt     vdt     0       {vdd}                                  $ the tap's own, out of the power figure
Vsrc    src     0       PULSE(0 {vdd} 0.2n 150p 150p 405.6p 1.1111n)
Rsrc    src     n3      1k
Cn3     n3      0       30f                                    $ ring node, 30 um of wire and two gates
Xtap    vdt     0       n3      in      dco_tap
Cwin    in      0       14f                                    $ dco output route, 110 um
Cmmd    in      0       43f                                    $ mmd and prescaler inputs

*------------------------------------------------------------------ buffer and spine
Xbuf    vdd     0       in      out     outbuf
Cspine  out     0       1p

*------------------------------------------------------------------ run
.option method=trap
.tran 5p 14n

.meas tran rise_s     trig v(out) val={0.1*vdd} rise=10 targ v(out) val={0.9*vdd} rise=10
.meas tran fall_s     trig v(out) val={0.9*vdd} fall=10 targ v(out) val={0.1*vdd} fall=10
.meas tran high_s     trig v(out) val={0.5*vdd} rise=10 targ v(out) val={0.5*vdd} fall=10
.meas tran period_s   trig v(out) val={0.5*vdd} rise=10 targ v(out) val={0.5*vdd} rise=11
.meas tran in_high_s  trig v(in)  val={0.5*vdd} rise=10 targ v(in)  val={0.5*vdd} fall=10
.meas tran supply_a   avg i(Vdd) from=5.5556n to=13.3333n

.meas tran rise_ps    param='rise_s*1e12'
.meas tran fall_ps    param='fall_s*1e12'
.meas tran duty_pct   param='100*high_s/period_s'
.meas tran in_duty_pct param='100*in_high_s/period_s'
.meas tran power_mw   param='-supply_a*vdd*1e3'
.end
