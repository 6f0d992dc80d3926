=====================================================
dline: multiplexer spread carries a unit-delay trend
=====================================================

The bench takes each tap's multiplexer path as its delay through the multiplexer, from the run
of 24 reference periods, less its delay at the tap node, from a single-edge probe at the same
trims. At ss without mismatch the resized multiplexer read 1.35 ps (fb) and 0.73 ps (ref)
(build/sim/canc-dline-ssmm/spec/dline/ss), about what the first cut read (1.29 ps and
0.59 ps), although a scratch deck that times each path from its own tap node gave 0.2 ps for
the same tree.

The paths fall steadily with the tap number, by 0.18 ps a tap (fb) and 0.20 ps a tap (ref),
from +3.4 ps at tap 0 to -3.3 ps at tap 20. The elements therefore run about 0.2 % faster in
the periodic run than in the probe, and that difference lands in the path figure. Removing a
straight line from the paths leaves 0.68 ps and 0.57 ps. The same fit on the first three
mismatch samples gives the following, in ps (build/sim/canc-dline-ssmm/spec/dline/ss_sample_N).

======  ===========  ==============  ===========  ==============
sample  fb as read   fb, line off    ref as read  ref, line off
======  ===========  ==============  ===========  ==============
1       1.69         0.91            1.39         1.34
2       1.54         1.49            1.72         1.57
3       2.13         1.57            1.15         1.13
======  ===========  ==============  ===========  ==============

A trend of this kind is a unit-delay error, which the trims take out, but it is not part of the
multiplexer. The bench should read the tap nodes in the same periodic run as the outputs, so
that both delays come from the same period. That change has not been made or run, and the
figure above is the bench's figure as it stands.
