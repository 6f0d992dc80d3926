==============================================
flow: the dither's adder after the word's pick
==============================================

With the filter's word picked last, fine_dither still added its accumulator to the word's five LSBs
and then chose the code, so that 5-bit adder and the code's increment followed the pick. Before
placement u_dither.acc_q met setup by only 0.42 ns and u_dither.code_o by 1.29 ns at the slow corner
(NUM_CORES=1 flow/run.sh build/f1-flow floorplan, report_checks on 2_1_floorplan.odb).

The filter now forms the code and the next accumulator for every candidate word from the
dither's accumulator, and fine_dither only holds the two registers. acc_q then had 3.01 ns and
code_o 2.00 ns in the same check, and 2.77 ns and 1.73 ns on the final RTL.
