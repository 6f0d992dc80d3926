=====================================================
logic control: sequence, registers and status flags
=====================================================

1. Clocks and sequence
======================

The control logic runs on three clocks. clk_ref (ref_buf) runs the registers, the sequencer, band
search, FLL, lock detector and monitor window. clk_ld (the divider's ld strobe) runs boxtick_loop and
the decision statistics. clk_pre (ph[7]) runs the Gray wrap counter and the reference watchdog. Every
crossing is a two-flop synchroniser: Gray counts (wraps, early decisions), single flags, and
quasi-static presets that change only while the loop is held.

The sequencer steps through the states below after reset or a restart. A restart (CTRL.restart, the
return of a lost reference, or CTRL.enable rising) applies the shadow channel and re-enters BIAS.
The prescaler and divider are released at the first BAND and then run on, so that clk_pre and clk_ld
keep clocking their domains through later restarts.

The following table gives each state's length in reference cycles and its outputs.

=====  ======  ==================================  ========  =======  =======  ========
state  code    length (cycles)                     bias_en   dco_fast mmd_rst  pre_rst
=====  ======  ==================================  ========  =======  =======  ========
OFF    0       while CTRL.enable is low            0         0        1        1
BIAS   1       75, held while the reference is     1         1        1 [#]_   1 [#]_
               lost
BAND   2       6 x (6 + 32)                        1         1        0        0
FLL    3       4 x (8 + 1) + 2 x 128 + 64 + 128    1         0        0        0
               + 18
ALIGN  4       4 with mmd_rst high, then 4         1         0        1, 0     0
ACQ    5       until the loop's gear is 3          1         0        0        0
TRACK  6       while running                       1         0        0        0
=====  ======  ==================================  ========  =======  =======  ========

.. [#] Only before the first BAND; after it the divider runs on.
.. [#] Only before the first BAND.

Band search sets one bank bit a step from the top, with the fine code at 512, and keeps it while
the 32-cycle count exceeds 32 x N_total. The FLL steps the fine word to 512 + 128 and 512 - 128
codes for two 128-cycle counts, clamps the gain to 100 to 280 ppm a code, and sets K_P (in 1/16 of a
fine-word LSB) to beta_P x 512 over that gain. Once the gain's reciprocal is ready (18 cycles), it
sets the word from the two gain counts, read together as one 256-cycle count at mid-scale, and then
corrects it after counts of 64 and 128 cycles by the counted error over the gain. Each count starts
6 (BAND) or 8 (FLL) cycles after its code changes.

2. Registers
============

The registers sit on an APB port clocked by clk_ref. PREADY is always high, and PSLVERR marks an
access to an unmapped address. NINT and NFRAC are written to shadow registers and read back as the
pair in use. A restart takes the shadow pair whole when NINT lies in 12 to 18 and N_total is at most
18.0, and otherwise keeps the old pair and sets STATUS.refused until a legal pair is taken.

=======  ===========  =====  =========  ===================================================
offset   name         type   reset      fields
=======  ===========  =====  =========  ===================================================
0x00     CTRL         rw     0x3        [0] enable, [1] cal_enable, [2] restart (reads 0)
0x04     NINT         rw     16         [4:0] integer ratio (shadow on write)
0x08     NFRAC        rw     0          [15:0] fraction (shadow on write)
0x0C     GEAR_ACQ     rw     1          [1:0] gear entered when the loop starts
0x10     GEAR_TRK     rw     30         [7:0] beta_P in ppm
0x14     MON_THR      rw     82         [11:0] monitor threshold in DCO counts a window
0x18     STATUS       ro     0          see below; a read clears lol
0x1C     MON_COUNT    ro     0          [15:0] DCO cycles in the last 1,024-cycle window
0x20     MON_DENSITY  ro     0          [10:0] early decisions in the same window
0x24     BAND         ro     32         [5:0] capacitor bank code
0x28     FINE         ro     0          [14:0] fine word, copied every 16 ld cycles
0x2C     TRIM         ro     0          [7:0] trim_r, [15:8] trim_f, copied with FINE
0x30     KP           ro     0          [11:0] K_P in use (the FLL's, regulated in TRACK),
                                        copied with FINE
0x34     TRIM_SET     rw     0x9090     [7:0] trim_r, [15:8] trim_f; a write sets every
                                        CURVE point, a read gives the channel's preset
0x38     GAIN         ro     0          [15:0] gain step D in 1/256 counts; ppm a code is
                                        D x 2 x 10^6 / (256 x N_total x 2^16)
0x40     CURVE        rw     0x9090     seven registers, 0x40 + 4 (NINT - 12): [7:0]
                                        trim_r, [15:8] trim_f preset for that NINT
=======  ===========  =====  =========  ===================================================

The trims preset before ALIGN are the CURVE point of the applied NINT. Each rise of lock without
cal_fail copies the loop's trims in use into that point, so a later restart on a channel of the same
NINT starts from them, and software may write the points of a corner's trim curve.

The STATUS bits are listed below.

=====  ==========  ===============================================================
bit    name        meaning
=====  ==========  ===============================================================
0      lock        locked (low while the reference is lost)
1      lol         loss of lock since the last read of STATUS (sticky)
2      ref_lost    the watchdog found no reference toggle in 64 clk_pre cycles
3      refused     the last restart refused the shadow pair
4      cal_fail    a delay line ran out of trim; both trims hold
5      mon_over    the last monitor window was off by more than MON_THR
6      mon_valid   a whole monitor window has passed since the loop started
10:8   state       sequencer state, coded as in section 1
=====  ==========  ===============================================================

3. Lock and loss of lock
========================

Lock is set when the loop has been in TRACK for 512 ld cycles, the last 256-cycle window of
decisions held 96 to 160 early ones, and the last monitor window is valid and within MON_THR. Lock
drops, and lol is set, on a monitor window over MON_THR, on a run of 1,024 equal decisions, or on a
lost reference. The watchdog counts clk_pre cycles between changes of a clk_ref toggle that holds
each level for two reference cycles, and sets ref_lost after 64 cycles without one. ref_lost forces
lock_o low and lol_o high directly, because clk_ref is stopped, and holds the loop at the FLL's word.
It clears after four toggles of a returning reference, and clk_ref then restarts the sequence.
