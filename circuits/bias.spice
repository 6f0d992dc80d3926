*******************************************************************************
* bias.spice  constant-gm reference for the DCO and delay lines
*******************************************************************************
.subckt bias vdd vss en nbias pbias iref_dl

*-------------------------------------------------- beta multiplier
XMN1   nbias   nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58             $ the DCO's nfet units mirror this
XMN2   pbias   nbias  nr     vss  sky130_fd_pr__nfet_01v8  w=16    l=1    nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74      $ K = 4
XR1    nr      vss    vss         sky130_fd_pr__res_high_po_1p41  l=18                                                $ 20 uA at tt
XMP1   nbias   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=20    l=1    nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16        $ pfet |Vt| near 1 V wants a wide device
XMP2   pbias   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=20    l=1    nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16        $ the DCO's pfet source mirrors this
Cw1    nbias   vss    3.4f                                                                                            $ wire, 20 um
Cw2    pbias   vss    3.4f                                                                                            $ wire, 20 um
Cw3    nr      vss    2.2f                                                                                            $ wire, 10 um

*--------------------------------------------- delay-line reference
* Sources 21 uA at tt into the cancel block's diode (20.9 uA into a w=2 l=1 nfet).
XMP3   iref_dl pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=20    l=1    nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16        $ 1:1 with the core
Cw4    iref_dl vss    1.6f                                                                                            $ wire, 5 um

*--------------------------------------------------------- start-up
* kick pulls pbias low until the core carries current, then XMS2 holds it off.
XMS1   kick    enb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ weak pull-up, about 1 uA
XMS2   kick    nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58             $ overpowers XMS1 once nbias is up
XMS3   pbias   kick   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ kick current into the core
Cw5    kick    vss    1.6f                                                                                            $ wire, 5 um

*----------------------------------------------------------- enable
* With en low, pbias goes to vdd and nbias to vss, so every mirror and the DCO are off.
XMI1   enb     en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ minimum inverter
XMI2   enb     en     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum inverter
XMD1   pbias   en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ overrides the core when disabled
XMD2   nbias   enb    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ overrides the core when disabled
XMS4   kick    enb    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ start-up held off when disabled
Cw6    enb     vss    2.0f                                                                                            $ wire, 8 um
Cw7    en      vss    2.2f                                                                                            $ wire, 10 um

.ends bias
