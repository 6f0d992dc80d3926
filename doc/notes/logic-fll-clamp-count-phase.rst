==================================================================
logic: a clamped FLL gain left 1,232 ppm after a two-cycle delay
==================================================================

The first cut of the FLL's registered correction (rtl/fll.sv) took the error, the product and the
word in three cycles after each trigger, so every corrected word came two cycles later and the FLL
took 510 reference cycles. Its arithmetic still matched model_logic.fll_correct on every count,
but test_fll_clamps_gain in tests/test_logic_units.py failed at 400 ppm a code. The gain clamped to
280 ppm a code as intended, and the final error was -1,232 ppm against the bound of 1,000 ppm.

The delay was not the cause. The shifted windows started at another phase of the testbench's DCO,
and the last 128-cycle count read 2,091 instead of 2,090. One count is 478 ppm there, and the
correction over a gain read 0.7 times too low multiplies it by 1.43. In a copy of
tests/cocotb/tb_fll.sv under build/f2 that moves the DCO's starting phase, the unchanged FLL also
left more than 1,000 ppm in 14 of 28 runs (seven phases at each of 380, 420, 440 and 460 ppm a
code).

The error register now follows its inputs every cycle and takes the count directly as its window
ends, so only the product adds a cycle and the FLL takes 507 cycles. The clamp test passes at the
testbench's own phase. Across the same sweep 16 of 28 runs exceed 1,000 ppm, and at 400 and 410
ppm a code over 20 phases each 5 of 40 do, against none before. The outcome is set by where the
counts fall, and both versions draw from the same few final words.
Gains outside 100 to 280 ppm a code lie outside the DCO's measured range of 111 to 264 ppm a code.
