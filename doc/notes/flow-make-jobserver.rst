=====================================================
flow: bench stops at once under make test's job server
=====================================================

In the CI rehearsal at e137e17 the flow bench stopped within a minute with "No rule to make target
.../base/2_1_floorplan.sdc" and "Waiting for unfinished jobs". The same bench had routed the logic
when run by `signoff sim` alone. `make test` runs its targets with -j2, so MAKEFLAGS carried that
make's job server through `signoff run` and the bench into the flow's own make, whose steps then ran
side by side and raced on the floorplan's inputs.

flow/run.sh now drops MAKEFLAGS, MFLAGS and MAKELEVEL before it starts the flow, whose parallelism
NUM_CORES sets. The bench then ran to its end under a `make -j2` wrapper (`signoff sim` on a
configuration holding the flow bench alone, run folder build/sim/m-flow-make, on the logic before its
clock gates): 30.2 minutes on a machine shared with the CI rehearsal, setup +0.09 ns, hold +0.09 ns,
0 violations, 13,792 cells.
