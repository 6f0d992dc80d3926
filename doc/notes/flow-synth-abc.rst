======================================================
flow: the generic abc pass ran for minutes in synthesis
======================================================

The first run of the stock flow on the logic (flow/run.sh build/flow, NUM_CORES=3) stayed in
the generic abc pass of Yosys's synth script for over four minutes at one core, and was stopped
there. The design contains wide products in the FLL (kp_dividend and kp_divisor, 40 bits, and
the 40 by 17 bit correction_full in rtl/fll.sv).

SYNTH_ARGS = -noabc now skips that pass. The flow's own abc mapping to the kit's cells still
runs, and synthesis finished in 1 min 30 s with 12,601 cells (120,159 um2).
