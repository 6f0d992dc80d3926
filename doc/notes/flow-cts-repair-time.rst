===================================================
flow: setup repair ran without end on failing paths
===================================================

With TNS_END_PERCENT = 100 the setup repair after clock tree synthesis had passed 2,380
iterations in four minutes and was still working on the same endpoint
(u_loop.u_filter.load_q[25], worst slack -14.49 ns at the slow corner). The clk_ld and clk_ref
datapaths miss by far more than any repair can recover (flow-setup-datapath.rst), so repairing
the whole failing population only cost time.

TNS_END_PERCENT = 5 now limits the repair to the worst 5 % of failing endpoints. The flow still
repairs the worst path in either case. The run with 100 % was stopped, so the worst slack of the
two settings was not compared. The stage took 3 min 46 s with 5 %, resumed from the placed design
in the same folder (worst setup slack -14.83 ns after it).

The repair after global route then ran for over three minutes and 410 iterations on the same
endpoint, with the worst slack between -16.1 and -15.9 ns. It was stopped, and
SKIP_INCREMENTAL_REPAIR = 1 now skips it. This also avoids the DRT-9419 stop of the detailed
router that such a repair has caused on this kit when a clock is missed by far. Hold is still
repaired after the tree with a 0.10 ns margin (hold slack 0.098 ns after global route).
