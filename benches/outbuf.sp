* outbuf.sp  clock buffer into the 1 pF spine at 900 MHz
*******************************************************************************

*------------------------------------------------------------------ supply and source
* The 50 ohm source gives a 50 % input, so the duty below is the buffer's own.
Vdd     vdd     0       {vdd}
Vsrc    src     0       PULSE(0 {vdd} 0.2n 80p 80p 475.6p 1.1111n)
Rsrc    src     in      50
Cwin    in      0       14f                                    $ dco output route, 110 um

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
.meas tran supply_a   avg i(Vdd) from=5.5556n to=13.3333n

.meas tran rise_ps    param='rise_s*1e12'
.meas tran fall_ps    param='fall_s*1e12'
.meas tran duty_pct   param='100*high_s/period_s'
.meas tran power_mw   param='-supply_a*vdd*1e3'
.end
