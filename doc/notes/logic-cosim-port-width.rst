===========================================
logic: d_cosim hung on a 43-bit output port
===========================================

With one 43-bit output vector, ngspice running loop_cosim through d_cosim and ivlng made no progress
past the first clock edge and held one core at 100 %. The same deck finished in under a second when
the Verilog drove only the low 11 bits. The Icarus shim of ngspice keeps each port in one 32-bit
word, so a change above bit 31 is never cleared from its list of changed bits and the output step
loops.

The wrapper now has two output ports, out_hi_o[42:22] and out_lo_o[21:0]. d_cosim maps ports in
their declared order, each MSB first, so the deck lists the same 43 nodes in the same order as
before. A 3 us deck then ran in 2.4 s, and the output word matched a plain Icarus run of the same
stimulus at 1 ns, 45 ns and 3005 ns. Note that d_cosim and adc_bridge add 1 ns output and input
delays unless delay, rise_delay and fall_delay are set.

The wrapper now carries 46 outputs (gear and dco_fast were added) on out_hi_o[45:19] and
out_lo_o[18:0], and the settling wrapper carries 28 on out_hi_o[27:18] and out_lo_o[17:0].
