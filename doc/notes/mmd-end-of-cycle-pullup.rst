==============================================
mmd: div pulse two input periods wide at 2 GHz
==============================================

In the first end-of-cycle flop, the precharge node of e1b was pulled up through the clocked PMOS and
two more PMOS in series, and it also had to recharge the nodes of a six-high NMOS stack. At tt with a
2 GHz stand-in input the node did not rise within the low half of the clock, so div stayed high for
1.04 ns, two input periods instead of one.

The term b1 + a1 p0b now comes from a separate OAI21 gate (g1), and the flop's first stage is a
NAND5 with g1 on top of the stack, which isolates the node from the stack whenever g1 is low. In the
same run div is 0.55 ns wide, about one input period.
