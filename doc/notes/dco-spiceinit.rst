====================================================
dco: ngspice outside signoff ran the bands faster
====================================================

ngspice runs started in folders without signoff's start-up file (SPICE_USERINIT_DIR unset) read the
kit without ngbehavior=hsa. With the same netlist and deck, the DCO then ran 1.1 % faster in band 0
and 1.8 % faster in band 63 than in the bench at tt. Sizing done that way must be checked with
signoff sim, and a script that starts ngspice itself must keep signoff's environment. The speed
margin at ss was set again from the bench's own figures.
