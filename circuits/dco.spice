*******************************************************************************
* dco.spice  three-stage current-starved ring oscillator
*******************************************************************************
.subckt dco vdd vss nbias pbias band5 band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 out

*---------------------------------------------------------- stage 1
XMH1   h1     vp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=44    l=0.3  nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74       $ 4x the vp diode
XMP1   n1     n3     h1     vdd  sky130_fd_pr__pfet_01v8  w=11    l=0.3  nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16      $ 2 Lmin for flicker, balances the nfet
XMN1   n1     n3     t1     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.3  ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 2 Lmin for flicker
XMT1   t1     vn     vss    vss  sky130_fd_pr__nfet_01v8  w=16    l=0.3  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16       $ 4x the vn diode
Cw1a   n1     vss    4.6f                                                                                             $ wire, 30 um
Cw1b   h1     vss    1.5f                                                                                             $ wire, 4 um
Cw1c   t1     vss    1.5f                                                                                             $ wire, 4 um

*---------------------------------------------------------- stage 2
XMH2   h2     vp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=44    l=0.3  nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74       $ 4x the vp diode
XMP2   n2     n1     h2     vdd  sky130_fd_pr__pfet_01v8  w=11    l=0.3  nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16      $ 2 Lmin for flicker, balances the nfet
XMN2   n2     n1     t2     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.3  ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 2 Lmin for flicker
XMT2   t2     vn     vss    vss  sky130_fd_pr__nfet_01v8  w=16    l=0.3  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16       $ 4x the vn diode
Cw2a   n2     vss    4.6f                                                                                             $ wire, 30 um
Cw2b   h2     vss    1.5f                                                                                             $ wire, 4 um
Cw2c   t2     vss    1.5f                                                                                             $ wire, 4 um

*---------------------------------------------------------- stage 3
XMH3   h3     vp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=44    l=0.3  nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74       $ 4x the vp diode
XMP3   n3     n2     h3     vdd  sky130_fd_pr__pfet_01v8  w=11    l=0.3  nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16      $ 2 Lmin for flicker, balances the nfet
XMN3   n3     n2     t3     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.3  ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 2 Lmin for flicker
XMT3   t3     vn     vss    vss  sky130_fd_pr__nfet_01v8  w=16    l=0.3  nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16       $ 4x the vn diode
Cw3a   n3     vss    4.6f                                                                                             $ wire, 30 um
Cw3b   h3     vss    1.5f                                                                                             $ wire, 4 um
Cw3c   t3     vss    1.5f                                                                                             $ wire, 4 um

*-------------------------------------------------------- band bank
* Units of 4.3 fF (1 x 1.7 um MIM) are spread over the three ring nodes. To first order the
* period follows their sum, so a bit's weight is its unit count wherever the units sit.
XC01   n1     k01    sky130_fd_pr__cap_mim_m3_1  w=1     l=1.7                                                        $ band0, 1 unit
XMK01  k01    band0  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ one switch a unit
Cwk01  k01    vss    1.2f                                                                                             $ wire, 2 um
XC12   n2     k12    sky130_fd_pr__cap_mim_m3_1  w=1     l=1.7  m=2                                                   $ band1, 2 units
XMK12  k12    band1  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ one switch a unit
Cwk12  k12    vss    1.2f                                                                                             $ wire, 2 um
XC23   n3     k23    sky130_fd_pr__cap_mim_m3_1  w=1     l=1.7  m=4                                                   $ band2, 4 units
XMK23  k23    band2  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ one switch a unit
Cwk23  k23    vss    1.2f                                                                                             $ wire, 2 um
XC31   n1     k31    sky130_fd_pr__cap_mim_m3_1  w=1     l=1.7  m=3                                                   $ band3, 3 of 8 units
XMK31  k31    band3  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ one switch a unit
Cwk31  k31    vss    1.2f                                                                                             $ wire, 2 um
XC32   n2     k32    sky130_fd_pr__cap_mim_m3_1  w=1     l=1.7  m=3                                                   $ band3, 3 of 8 units
XMK32  k32    band3  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ one switch a unit
Cwk32  k32    vss    1.2f                                                                                             $ wire, 2 um
XC33   n3     k33    sky130_fd_pr__cap_mim_m3_1  w=1     l=1.7  m=2                                                   $ band3, 2 of 8 units
XMK33  k33    band3  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ one switch a unit
Cwk33  k33    vss    1.2f                                                                                             $ wire, 2 um
XC41   n1     k41    sky130_fd_pr__cap_mim_m3_1  w=1     l=1.7  m=5                                                   $ band4, 5 of 16 units
XMK41  k41    band4  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ one switch a unit
Cwk41  k41    vss    1.2f                                                                                             $ wire, 2 um
XC42   n2     k42    sky130_fd_pr__cap_mim_m3_1  w=1     l=1.7  m=5                                                   $ band4, 5 of 16 units
XMK42  k42    band4  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ one switch a unit
Cwk42  k42    vss    1.2f                                                                                             $ wire, 2 um
XC43   n3     k43    sky130_fd_pr__cap_mim_m3_1  w=1     l=1.7  m=6                                                   $ band4, 6 of 16 units
XMK43  k43    band4  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ one switch a unit
Cwk43  k43    vss    1.2f                                                                                             $ wire, 2 um
XC51   n1     k51    sky130_fd_pr__cap_mim_m3_1  w=1     l=1.7  m=11                                                  $ band5, 11 of 32 units
XMK51  k51    band5  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ one switch a unit
Cwk51  k51    vss    1.2f                                                                                             $ wire, 2 um
XC52   n2     k52    sky130_fd_pr__cap_mim_m3_1  w=1     l=1.7  m=11                                                  $ band5, 11 of 32 units
XMK52  k52    band5  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ one switch a unit
Cwk52  k52    vss    1.2f                                                                                             $ wire, 2 um
XC53   n3     k53    sky130_fd_pr__cap_mim_m3_1  w=1     l=1.7  m=10                                                  $ band5, 10 of 32 units
XMK53  k53    band5  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ one switch a unit
Cwk53  k53    vss    1.2f                                                                                             $ wire, 2 um
Cwband0 band0  vss    4.6f                                                                                            $ wire, 30 um
Cwband1 band1  vss    4.6f                                                                                            $ wire, 30 um
Cwband2 band2  vss    4.6f                                                                                            $ wire, 30 um
Cwband3 band3  vss    4.6f                                                                                            $ wire, 30 um
Cwband4 band4  vss    4.6f                                                                                            $ wire, 30 um
Cwband5 band5  vss    4.6f                                                                                            $ wire, 30 um

*------------------------------------------------------ starve bias
* pbias and nbias see only gates and drains that never move, so that fine code changes
* cannot kick the shared bias lines or the delay-line reference.
XMM    nm     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=20    l=1    nf=2 m=4 ad=2.9 as=5.8 pd=20.58 ps=41.16     $ 4x the bias pfet, 81 uA
XMNB   nm     nm     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=1    m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ local diode, nm near 1 V for the cascodes
XMMN   vf     nm     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=1    m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ main share of the starve current
XMF    vf     vf     vdd    vdd  sky130_fd_pr__pfet_01v8  w=40    l=0.5  nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74         $ wide, so vf sits near 0.7 V for the DAC
XMFM   vn     vf     vdd    vdd  sky130_fd_pr__pfet_01v8  w=56    l=0.5  nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74      $ 1.4x into the ring, sets the speed
XMND   vn     vn     vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=0.3  ad=1.16 as=1.16 pd=8.58 ps=8.58              $ low overdrive, so the tails saturate
XMNM   vp     vn     vss    vss  sky130_fd_pr__nfet_01v8  w=4.8   l=0.3  ad=1.392 as=1.392 pd=10.18 ps=10.18          $ 1.2x, evens rise and fall
XMPD   vp     vp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=11    l=0.3  nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16      $ matches the heads at 1/4
XMDD   vd     vd     vdd    vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.5  nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16         $ dump, near vf so the cells barely move
XMPED  vd     nm     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58              $ keeps vd alive at fine 1023
Cwnm   nm     vss    5.8f                                                                                             $ wire, 40 um
Cwvf   vf     vss    4.6f                                                                                             $ wire, 30 um
Cwvn   vn     vss    6.4f                                                                                             $ wire, 45 um
Cwvp   vp     vss    6.4f                                                                                             $ wire, 45 um
Cwvd   vd     vss    4.6f                                                                                             $ wire, 30 um
Cwnbias nbias  vss    5.8f                                                                                            $ wire, 40 um
Cwpbias pbias  vss    5.8f                                                                                            $ wire, 40 um

*----------------------------------------- fine DAC, msb unit cells
* Bits 9..6 switch 8, 4, 2 and 1 identical unit cells (binary control, no decoder). Bits 5..0
* steer 34, 17, 8, 4, 2 and 1 of 69 equal fingers that split one more unit, and 3 fingers are
* always dumped. A carry into bit 4, bit 5 or a unit cell therefore steps up by 2 to 3 lsb,
* which keeps the DAC monotonic against cell mismatch (0.6 % a unit, 8 % a finger).
* The ring switch is driven one inverter after the dump switch. Driven straight from the
* input it switched first, and an msb carry lost a whole step of current for one period.
XMU9   c9     nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=3.4   l=8    m=8 ad=0.986 as=0.986 pd=7.38 ps=7.38        $ 3.0 uA unit, long for 0.6 % matching
XMC9   u9     nm     c9     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.3  m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ cascode, holds the unit drain
XMS9   u9     fined9 vf     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ to the ring, one a unit
XMR9   u9     fineb9 vd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ to the dump, one a unit
XMI9   fineb9 fine9  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XMJ9   fineb9 fine9  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
XMA9   fined9 fineb9 vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XME9   fined9 fineb9 vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
Cwc9   c9     vss    1.4f                                                                                             $ wire, 3 um
Cwu9   u9     vss    1.4f                                                                                             $ wire, 3 um
XMU8   c8     nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=3.4   l=8    m=4 ad=0.986 as=0.986 pd=7.38 ps=7.38        $ 3.0 uA unit, long for 0.6 % matching
XMC8   u8     nm     c8     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.3  m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ cascode, holds the unit drain
XMS8   u8     fined8 vf     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ to the ring, one a unit
XMR8   u8     fineb8 vd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ to the dump, one a unit
XMI8   fineb8 fine8  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XMJ8   fineb8 fine8  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
XMA8   fined8 fineb8 vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XME8   fined8 fineb8 vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
Cwc8   c8     vss    1.4f                                                                                             $ wire, 3 um
Cwu8   u8     vss    1.4f                                                                                             $ wire, 3 um
XMU7   c7     nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=3.4   l=8    m=2 ad=0.986 as=0.986 pd=7.38 ps=7.38        $ 3.0 uA unit, long for 0.6 % matching
XMC7   u7     nm     c7     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.3  m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ cascode, holds the unit drain
XMS7   u7     fined7 vf     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ to the ring, one a unit
XMR7   u7     fineb7 vd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ to the dump, one a unit
XMI7   fineb7 fine7  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XMJ7   fineb7 fine7  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
XMA7   fined7 fineb7 vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XME7   fined7 fineb7 vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
Cwc7   c7     vss    1.4f                                                                                             $ wire, 3 um
Cwu7   u7     vss    1.4f                                                                                             $ wire, 3 um
XMU6   c6     nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=3.4   l=8    ad=0.986 as=0.986 pd=7.38 ps=7.38            $ 3.0 uA unit, long for 0.6 % matching
XMC6   u6     nm     c6     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58              $ cascode, holds the unit drain
XMS6   u6     fined6 vf     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the ring, one a unit
XMR6   u6     fineb6 vd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the dump, one a unit
XMI6   fineb6 fine6  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XMJ6   fineb6 fine6  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
XMA6   fined6 fineb6 vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XME6   fined6 fineb6 vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
Cwc6   c6     vss    1.4f                                                                                             $ wire, 3 um
Cwu6   u6     vss    1.4f                                                                                             $ wire, 3 um

*----------------------------------------- fine DAC, lsb split unit
XMUL   cl     nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=3.4   l=8    ad=0.986 as=0.986 pd=7.38 ps=7.38            $ the same unit cell
XMCL   ls     nm     cl     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58              $ the same cascode, so every unit sees one drain voltage
XMLX   vd     nm     ls     vss  sky130_fd_pr__nfet_01v8  w=1     l=2    m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ 3 of 69 fingers, always dumped
XML0   l0     nm     ls     vss  sky130_fd_pr__nfet_01v8  w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 1 of 69 fingers, 8 % each
XMS0   l0     fined0 vf     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the ring, one a unit
XMR0   l0     fineb0 vd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the dump, one a unit
XMI0   fineb0 fine0  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XMJ0   fineb0 fine0  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
XMA0   fined0 fineb0 vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XME0   fined0 fineb0 vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
Cwl0   l0     vss    1.4f                                                                                             $ wire, 3 um
XML1   l1     nm     ls     vss  sky130_fd_pr__nfet_01v8  w=1     l=2    m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ 2 of 69 fingers, 8 % each
XMS1   l1     fined1 vf     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the ring, one a unit
XMR1   l1     fineb1 vd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the dump, one a unit
XMI1   fineb1 fine1  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XMJ1   fineb1 fine1  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
XMA1   fined1 fineb1 vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XME1   fined1 fineb1 vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
Cwl1   l1     vss    1.4f                                                                                             $ wire, 3 um
XML2   l2     nm     ls     vss  sky130_fd_pr__nfet_01v8  w=1     l=2    m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ 4 of 69 fingers, 8 % each
XMS2   l2     fined2 vf     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the ring, one a unit
XMR2   l2     fineb2 vd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the dump, one a unit
XMI2   fineb2 fine2  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XMJ2   fineb2 fine2  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
XMA2   fined2 fineb2 vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XME2   fined2 fineb2 vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
Cwl2   l2     vss    1.4f                                                                                             $ wire, 3 um
XML3   l3     nm     ls     vss  sky130_fd_pr__nfet_01v8  w=1     l=2    m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ 8 of 69 fingers, 8 % each
XMS3   l3     fined3 vf     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the ring, one a unit
XMR3   l3     fineb3 vd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the dump, one a unit
XMI3   fineb3 fine3  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XMJ3   fineb3 fine3  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
XMA3   fined3 fineb3 vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XME3   fined3 fineb3 vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
Cwl3   l3     vss    1.4f                                                                                             $ wire, 3 um
XML4   l4     nm     ls     vss  sky130_fd_pr__nfet_01v8  w=1     l=2    m=17 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 17 of 69 fingers, 8 % each
XMS4   l4     fined4 vf     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the ring, one a unit
XMR4   l4     fineb4 vd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the dump, one a unit
XMI4   fineb4 fine4  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XMJ4   fineb4 fine4  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
XMA4   fined4 fineb4 vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XME4   fined4 fineb4 vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
Cwl4   l4     vss    1.4f                                                                                             $ wire, 3 um
XML5   l5     nm     ls     vss  sky130_fd_pr__nfet_01v8  w=1     l=2    m=34 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 34 of 69 fingers, 8 % each
XMS5   l5     fined5 vf     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the ring, one a unit
XMR5   l5     fineb5 vd     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ to the dump, one a unit
XMI5   fineb5 fine5  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XMJ5   fineb5 fine5  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
XMA5   fined5 fineb5 vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum inverter
XME5   fined5 fineb5 vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ minimum inverter
Cwl5   l5     vss    1.4f                                                                                             $ wire, 3 um
Cwls   ls     vss    1.7f                                                                                             $ wire, 6 um
Cwcl   cl     vss    1.4f                                                                                             $ wire, 3 um
Cwf0   fine0  vss    2.8f                                                                                             $ wire, 15 um
Cwg0   fineb0 vss    1.4f                                                                                             $ wire, 3 um
Cwd0   fined0 vss    1.4f                                                                                             $ wire, 3 um
Cwf1   fine1  vss    2.8f                                                                                             $ wire, 15 um
Cwg1   fineb1 vss    1.4f                                                                                             $ wire, 3 um
Cwd1   fined1 vss    1.4f                                                                                             $ wire, 3 um
Cwf2   fine2  vss    2.8f                                                                                             $ wire, 15 um
Cwg2   fineb2 vss    1.4f                                                                                             $ wire, 3 um
Cwd2   fined2 vss    1.4f                                                                                             $ wire, 3 um
Cwf3   fine3  vss    2.8f                                                                                             $ wire, 15 um
Cwg3   fineb3 vss    1.4f                                                                                             $ wire, 3 um
Cwd3   fined3 vss    1.4f                                                                                             $ wire, 3 um
Cwf4   fine4  vss    2.8f                                                                                             $ wire, 15 um
Cwg4   fineb4 vss    1.4f                                                                                             $ wire, 3 um
Cwd4   fined4 vss    1.4f                                                                                             $ wire, 3 um
Cwf5   fine5  vss    2.8f                                                                                             $ wire, 15 um
Cwg5   fineb5 vss    1.4f                                                                                             $ wire, 3 um
Cwd5   fined5 vss    1.4f                                                                                             $ wire, 3 um
Cwf6   fine6  vss    2.8f                                                                                             $ wire, 15 um
Cwg6   fineb6 vss    1.4f                                                                                             $ wire, 3 um
Cwd6   fined6 vss    1.4f                                                                                             $ wire, 3 um
Cwf7   fine7  vss    2.8f                                                                                             $ wire, 15 um
Cwg7   fineb7 vss    1.4f                                                                                             $ wire, 3 um
Cwd7   fined7 vss    1.4f                                                                                             $ wire, 3 um
Cwf8   fine8  vss    2.8f                                                                                             $ wire, 15 um
Cwg8   fineb8 vss    1.4f                                                                                             $ wire, 3 um
Cwd8   fined8 vss    1.4f                                                                                             $ wire, 3 um
Cwf9   fine9  vss    2.8f                                                                                             $ wire, 15 um
Cwg9   fineb9 vss    1.4f                                                                                             $ wire, 3 um
Cwd9   fined9 vss    1.4f                                                                                             $ wire, 3 um

*---------------------------------------------------- output buffer
XMB1   b1     n3     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ light load on n3
XMB2   b1     n3     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ low threshold, 50 % duty at out
XMB3   out    b1     vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ 30 fF in under 100 ps
XMB4   out    b1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58            $ 30 fF in under 100 ps
Cwbuf  b1     vss    1.6f                                                                                             $ wire, 5 um
Cwout  out    vss    1.6f                                                                                             $ wire, 5 um

.ends dco
