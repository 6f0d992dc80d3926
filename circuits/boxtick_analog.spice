*******************************************************************************
* boxtick_analog.spice  analog blocks of the PLL, wired
*******************************************************************************

*------------------------------------------------------------------ clock path
* The DCO and the blocks that it drives, apart so that a bench can run them without the
* cancellation path.
.subckt boxtick_clock vdd vss en rst_mmd rst_pre
+ band5 band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ mod2 mod1 mod0 clk_out ld div ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 dco_fast iref_dl
Xbias  vdd vss en nbias pbias iref_dl                          bias
Xdco   vdd vss nbias pbias band5 band4 band3 band2 band1 band0
+      fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco_out dco_fast  dco
Xmmd   vdd vss dco_out mod2 mod1 mod0 rst_mmd div ld            mmd
Xpre   vdd vss dco_out rst_pre ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0  prescaler
Xout   vdd vss dco_out clk_out                                  outbuf
Cw_dco   dco_out  vss  14f   $ 110 um, dco to mmd, prescaler and outbuf
Cw_nb    nbias    vss  5f    $ 30 um, bias to dco
Cw_pb    pbias    vss  5f    $ 30 um, bias to dco
.ends boxtick_clock

*------------------------------------------------------------------ whole path
.subckt boxtick_analog vdd vss ref en rst_mmd rst_pre
+ band5 band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ mod2 mod1 mod0 nr2 nr1 nr0 nf4 nf3 nf2 nf1 nf0
+ trim_r7 trim_r6 trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f7 trim_f6 trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ clk_out ld early late ref_buf ref_d fb_d div ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 dco_fast

*------------------------------------------------------------------ blocks
Xclk   vdd vss en rst_mmd rst_pre band5 band4 band3 band2 band1 band0
+      fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 mod2 mod1 mod0
+      clk_out ld div ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 dco_fast iref_dl  boxtick_clock
Xcan   vdd vss ref div nr2 nr1 nr0 nf4 nf3 nf2 nf1 nf0
+      trim_r7 trim_r6 trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+      trim_f7 trim_f6 trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+      iref_dl early late ref_buf ref_d fb_d                    cancel

*------------------------------------------------------------------ block-to-block routes
Cw_div   div      vss  8f    $ 60 um, mmd to cancel
Cw_ld    ld       vss  21f   $ 150 um to the logic, and one flop's clock pin
Cw_ref   ref      vss  25f   $ 200 um from the reference input
Cw_iref  iref_dl  vss  11f   $ 80 um, bias to cancel
Cw_early early    vss  21f   $ 150 um to the logic, and one flop's data pin
Cw_late  late     vss  19f   $ 150 um to the logic
Cw_rbuf  ref_buf  vss  19f   $ 150 um to the logic's register clock

*------------------------------------------------------------------ logic to blocks, 150 um each
Cw_b5   band5    vss  19f
Cw_b4   band4    vss  19f
Cw_b3   band3    vss  19f
Cw_b2   band2    vss  19f
Cw_b1   band1    vss  19f
Cw_b0   band0    vss  19f
Cw_f9   fine9    vss  19f
Cw_f8   fine8    vss  19f
Cw_f7   fine7    vss  19f
Cw_f6   fine6    vss  19f
Cw_f5   fine5    vss  19f
Cw_f4   fine4    vss  19f
Cw_f3   fine3    vss  19f
Cw_f2   fine2    vss  19f
Cw_f1   fine1    vss  19f
Cw_f0   fine0    vss  19f
Cw_m2   mod2     vss  19f
Cw_m1   mod1     vss  19f
Cw_m0   mod0     vss  19f
Cw_r2   nr2      vss  19f
Cw_r1   nr1      vss  19f
Cw_r0   nr0      vss  19f
Cw_n4   nf4      vss  19f
Cw_n3   nf3      vss  19f
Cw_n2   nf2      vss  19f
Cw_n1   nf1      vss  19f
Cw_n0   nf0      vss  19f
Cw_tr7  trim_r7  vss  19f
Cw_tr6  trim_r6  vss  19f
Cw_tr5  trim_r5  vss  19f
Cw_tr4  trim_r4  vss  19f
Cw_tr3  trim_r3  vss  19f
Cw_tr2  trim_r2  vss  19f
Cw_tr1  trim_r1  vss  19f
Cw_tr0  trim_r0  vss  19f
Cw_tf7  trim_f7  vss  19f
Cw_tf6  trim_f6  vss  19f
Cw_tf5  trim_f5  vss  19f
Cw_tf4  trim_f4  vss  19f
Cw_tf3  trim_f3  vss  19f
Cw_tf2  trim_f2  vss  19f
Cw_tf1  trim_f1  vss  19f
Cw_tf0  trim_f0  vss  19f
Cw_fast dco_fast vss  19f

*------------------------------------------------------------------ prescaler to the logic, 150 um each
Cw_p7   ph7      vss  19f
Cw_p6   ph6      vss  19f
Cw_p5   ph5      vss  19f
Cw_p4   ph4      vss  19f
Cw_p3   ph3      vss  19f
Cw_p2   ph2      vss  19f
Cw_p1   ph1      vss  19f
Cw_p0   ph0      vss  19f
.ends boxtick_analog
