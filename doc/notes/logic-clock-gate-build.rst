=================================================
logic: make rtl stops on the clock gate's cell
=================================================

After the clock gates were merged, `make rtl` (Yosys with read_slang, the first step of `make test`)
stopped with "unknown module 'sky130_fd_sc_hd__dlclkp_1'": read_slang defines SYNTHESIS, so
rtl/clock_gate.sv instantiates the kit's cell, which the flow finds in its own Liberty but this
build did not. The build now reads the kit's typical Liberty as cells only (`read_liberty -lib`)
before the sources, and `make rtl` ends with build/rtl/boxtick_top.json.
