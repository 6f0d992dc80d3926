====================================================
Boxtick fractional-N bang-bang PLL, SKY130 datasheet
====================================================

1. Description
==============

Boxtick synthesises the network fabric clock, 600 to 900 MHz, from a 50 MHz reference. It is built
on SKY130 for a 1.8 V supply (5 % either way) and -40 to 125 C. A first-order delta-sigma modulator
with one-LSB dither drives a TSPC multi-modulus divider between 12 and 19. The fractional error that
this leaves on the feedback edge is cancelled in time, ahead of the detector, by two delay lines with
unequal unit delays. The reference line has 7 elements and the feedback line 22, which gives a
resolution of one 128th of the DCO period and a span of just over one period at 600 MHz. A sign-LMS
calibrates both unit delays in the background from the detector's decisions and the modulator residue.

The detector is a sense-amplifier flip-flop. A gear-shifting PI filter in the logic steers a
three-stage current-starved ring DCO through a 6-bit binary MIM bank and a 10-bit fine DAC. A TSPC
Johnson prescaler divides the DCO by 16 for the frequency monitor, a constant-gm generator biases the
DCO and the delay lines, and a tapered buffer drives the 1 pF clock spine. The logic starts the loop
by itself after reset.

The block diagram below is the one given in the project README, section 1 (Block diagram).

.. code-block:: text

    ref (50 ohm) ---------------------------------> cancel: refbuf -> ref line (7 x tau_r) -> ref_d --+
                                                                                                      SAFF --> early
    dco --+--> mmd (/12..19) --> div ----------->  cancel: fbbuf  -> fb line (22 x tau_f) -> fb_d  --+
      ^   |                      ld --> clk_ld                ^ nr, nf        ^ trim_r, trim_f
      |   +--> outbuf --> clk_out (1 pF)                      |               |
      |   +--> prescaler (/16) --> ph[7:0] --> clk_pre  logic: sequencer, band search, FLL, PI gears,
      +---- band[5:0], fine[9:0], fast <--------------- fine-word dither, modulator, mapper, LMS,
     bias --> DCO starve bias, delay-line trim reference   lock detector, watchdog, monitor, registers

The output frequency is 50 MHz x (NINT + NFRAC / 65536), with NINT from 12 to 18 and the ratio at most
18.0. Unless a figure names another run, it comes from the CI run at commit 94b7843, a rehearsal of
``.ci/run`` on a clean clone whose ``make test`` runs ``signoff run signoff/boxtick.toml``. That run
simulates transistor-level schematics with junction areas and estimated wire loads. No block is drawn
yet, so no figure in this datasheet comes from an extracted layout.

2. Ports
========

The IP is delivered as two tops: the analog blocks wired in ``circuits/boxtick_analog.spice``
(subcircuit ``boxtick_analog``) and the logic in ``rtl/boxtick_top.sv`` (module ``boxtick_top``).

2.1 Pins of the IP
------------------

The pins that the integrating chip connects are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 14 54

   * - pin
     - direction
     - width
     - top
     - description
   * - vdd, vss
     - supply
     - 1
     - analog
     - 1.8 V supply of the analog blocks and ground
   * - ref
     - in
     - 1
     - analog
     - 50 MHz reference, from a 50 ohm source
   * - clk_out
     - out
     - 1
     - analog
     - fabric clock, 600 to 900 MHz, into the 1 pF spine
   * - rst_ni
     - in
     - 1
     - logic
     - asynchronous reset, active low, synchronised in each clock domain
   * - psel_i, penable_i, pwrite_i
     - in
     - 1
     - logic
     - APB control, sampled on clk_ref
   * - paddr_i
     - in
     - 8
     - logic
     - APB byte address
   * - pwdata_i
     - in
     - 32
     - logic
     - APB write data
   * - prdata_o
     - out
     - 32
     - logic
     - APB read data
   * - pready_o
     - out
     - 1
     - logic
     - always high
   * - pslverr_o
     - out
     - 1
     - logic
     - asserted on an access to an unmapped address
   * - lock_o
     - out
     - 1
     - logic
     - locked, low while the reference is lost
   * - lol_o
     - out
     - 1
     - logic
     - loss of lock, held until STATUS is read
   * - monitor_alarm_o
     - out
     - 1
     - logic
     - the last monitor window was off by more than MON_THR

2.2 Nets between the tops
-------------------------

The following nets join the two tops. Each logic output enters the analog blocks through a
``sky130_fd_sc_hd`` buffer, as the routed logic's output cells will, and every net carries its
estimated route load in ``boxtick_analog``.

.. list-table::
   :header-rows: 1
   :widths: 18 22 8 52

   * - analog net
     - logic port
     - width
     - function
   * - ref_buf
     - clk_ref_i
     - 1
     - buffered reference, clock of the registers, sequencer, FLL and monitor
   * - ld
     - clk_ld_i
     - 1
     - divider strobe 4 DCO periods after div, clock of the loop datapath
   * - ph7
     - clk_pre_i
     - 1
     - prescaler output, clock of the wrap counter and reference watchdog
   * - ph[7:0]
     - ph_i
     - 8
     - Johnson phase of the prescaler
   * - early
     - early_i
     - 1
     - detector decision, feedback edge early
   * - band[5:0]
     - band_o
     - 6
     - capacitor bank code
   * - fine[9:0]
     - fine_o
     - 10
     - fine DAC code, dithered from the 15-bit fine word
   * - mod[2:0]
     - mod_o
     - 3
     - modulus offset, divide ratio 12 + mod
   * - nr[2:0], nf[4:0]
     - nr_o, nf_o
     - 3, 5
     - tap selects of the reference and feedback lines
   * - trim_r[7:0], trim_f[7:0]
     - trim_r_o, trim_f_o
     - 8, 8
     - unit-delay trims, 3 coarse and 5 fine bits each
   * - en
     - bias_en_o
     - 1
     - bias enable
   * - rst_mmd, rst_pre
     - mmd_rst_o, pre_rst_o
     - 1, 1
     - divider and prescaler resets
   * - dco_fast
     - dco_fast_o
     - 1
     - closes the switch across the starve-bias filter resistor in BIAS and BAND

The analog top also brings out ``div``, ``late``, ``ref_d`` and ``fb_d`` so that the benches can
probe them. They need no connection outside the IP.

3. Registers
============

The registers sit on the APB port and are clocked by clk_ref. NINT and NFRAC are written to shadow
registers and read back as the pair in use. A restart takes the shadow pair whole when NINT lies in
12 to 18 and the ratio is at most 18.0. Otherwise it keeps the old pair and sets STATUS.refused.
GEAR_ACQ, GEAR_TRK and the trim curve are read when the loop next starts, and MON_THR applies at the
next monitor window. In TRACK the proportional step K_P is regulated: a pseudo-random probe of the
regulator's own moves the fine word, and K_P steps by K_P/32 every 4,096 cycles so that the decisions'
correlation with the probe stays at its target, bounded to 1/8 to 4 times the FLL's value. TRACK's
integral step is K_P/64.

The register map is given below.

.. list-table::
   :header-rows: 1
   :widths: 8 14 6 9 63

   * - offset
     - name
     - type
     - reset
     - fields
   * - 0x00
     - CTRL
     - rw
     - 0x3
     - [0] enable, [1] cal_enable, [2] restart (reads 0)
   * - 0x04
     - NINT
     - rw
     - 16
     - [4:0] integer ratio, 12 to 18 (shadow on write)
   * - 0x08
     - NFRAC
     - rw
     - 0
     - [15:0] fraction in 1/65536 (shadow on write)
   * - 0x0C
     - GEAR_ACQ
     - rw
     - 1
     - [1:0] gear entered when the loop starts (1 acquisition 16x, 2 middle 4x, 3 tracking)
   * - 0x10
     - GEAR_TRK
     - rw
     - 50
     - [7:0] beta_P, the tracking-gear proportional step in ppm
   * - 0x14
     - MON_THR
     - rw
     - 82
     - [11:0] monitor threshold in DCO counts a 1,024-cycle window (82 is 0.5 % at NINT 16)
   * - 0x18
     - STATUS
     - ro
     - 0
     - status bits below, a read clears lol
   * - 0x1C
     - MON_COUNT
     - ro
     - 0
     - [15:0] DCO cycles in the last 1,024-cycle window
   * - 0x20
     - MON_DENSITY
     - ro
     - 0
     - [10:0] early decisions in the same window
   * - 0x24
     - BAND
     - ro
     - 32
     - [5:0] capacitor bank code
   * - 0x28
     - FINE
     - ro
     - 0
     - [14:0] fine word, copied every 16 ld cycles
   * - 0x2C
     - TRIM
     - ro
     - 0
     - [7:0] trim_r, [15:8] trim_f, copied with FINE
   * - 0x30
     - KP
     - ro
     - 0
     - [11:0] K_P in 1/16 of a fine-word LSB: the FLL's value until TRACK, then the regulated one
   * - 0x34
     - TRIM_SET
     - rw
     - 0x9090
     - [7:0] trim_r, [15:8] trim_f, written into every point of the trim curve
   * - 0x38
     - GAIN
     - ro
     - 0
     - [15:0] FLL gain step D in 1/256 counts, D x 2 x 10^6 / (256 x N_total x 2^16) ppm a code
   * - 0x40 + 4 (NINT - 12)
     - CURVE
     - rw
     - 0x9090
     - [7:0] trim_r, [15:8] trim_f preset before ALIGN on channels of that NINT; each rise of lock
       without cal_fail writes the calibrated trims into the point in use

The STATUS bits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - bit
     - name
     - meaning
   * - 0
     - lock
     - locked, low while the reference is lost
   * - 1
     - lol
     - loss of lock since the last read of STATUS
   * - 2
     - ref_lost
     - no reference toggle in 64 clk_pre cycles
   * - 3
     - refused
     - the last restart refused the shadow pair
   * - 4
     - cal_fail
     - a delay line ran out of trim, and both trims hold
   * - 5
     - mon_over
     - the last monitor window was off by more than MON_THR
   * - 6
     - mon_valid
     - a whole monitor window has passed since the loop started
   * - 10:8
     - state
     - sequencer state, coded as in section 4

4. Start-up
===========

CTRL.enable is set at reset, so the loop starts on the reset channel (16 + 0, 800 MHz) as soon as
rst_ni is released. A write of CTRL.restart, the return of a lost reference, or CTRL.enable rising
applies the shadow channel and starts again from BIAS. The prescaler and divider are released at the
first BAND and then run on, so that clk_pre and clk_ld keep clocking their domains through a restart.

The sequencer states and their lengths in reference cycles (20 ns each) are given below. The lengths
of BAND, FLL and ALIGN are those that the logic bench counted in its twelve cold starts (``signoff sim
signoff/boxtick.toml logic --corner tt --out build/sim/logc-logic``), and the time at which ACQ begins
is that of the model on the tt fits with the DCO noise left out (run folder build/sim/loop-fits5-tt).

.. list-table::
   :header-rows: 1
   :widths: 8 6 14 10 62

   * - state
     - code
     - cycles
     - time (us)
     - action
   * - OFF
     - 0
     - while disabled
     -
     - everything held, bias off
   * - (reset)
     -
     - 3
     - 0.06
     - reset synchroniser
   * - BIAS
     - 1
     - 75
     - 1.50
     - bias starts, held while the reference is lost
   * - BAND
     - 2
     - 230
     - 4.60
     - binary search over the 6 bank bits with the fine code at 512, one 32-cycle count a bit after a 6-cycle settle
   * - FLL
     - 3
     - 507
     - 10.14
     - gain measured on a step of 128 codes either way with two 128-cycle counts, K_P set to beta_P over that gain, then the word corrected after counts of 64 and 128 cycles
   * - ALIGN
     - 4
     - 8
     - 0.16
     - the divider restarts on a reference edge
   * - ACQ
     - 5
     - from 823
     - from 16.47
     - acquisition gears 16x and 4x, each shift when the integral has settled over a 32-cycle balanced window
   * - TRACK
     - 6
     - while running
     -
     - tracking gear, LMS calibration of both lines

In the same logic bench run the twelve cold starts reached TRACK 19.9 to 21.9 us after reset. On the
model's fits of each corner with the DCO noise left out (doc/runs/model_cold_start.txt), the channels
12 + 0, 16 + 19661, 18 + 0 and 15 + 59000 came within 100 ppm 17.29 to 21.73 us after reset at DAC
gains 0.8, 1.0 and 1.2. From reset trims the near-integer channel 15 + 64 took up to 47.61 us, and
15 + 65472 did not lock in three of the nine starts.
With the DCO noise that the dco bench estimates, the model's loop slips cycles in TRACK, so the
cold-start row has no sign-off figure (section 8).

The lock flag rises once the loop has spent 512 ld cycles in TRACK, the last 256-cycle window has held
96 to 160 early decisions, and the last monitor window is valid and within MON_THR. The monitor's
first window ends 1,024 reference cycles after ACQ begins, so by the RTL's rule the flag cannot rise
earlier than about 36.9 us after reset. Lock drops, and lol is set, on a monitor window over MON_THR,
a run of 1,024 equal decisions, or a lost reference.

5. Performance
==============

The tables below hold every row of the sign-off configuration at tt (1.8 V, 27 C), ss (1.71 V,
125 C, high passives) and ff (1.89 V, -40 C, low passives). They are generated by
``tools/datasheet_tables.py`` from the values file of the named run and must not be edited by hand.

.. include:: datasheet_performance.rst

The loop rows come from the specification's two-run form. The settling run has the cancellation path
and bias on transistors with the DCO and divider behavioural, fitted at the corner, and gives lock and
lock_phase. The transistor run has every analog block on transistors for ten reference cycles and
gives lock_count, lock_sign, glitch, power and agreement. The loop bench took 36.2, 33.2 and 41.0
minutes at tt, ss and ff in that run.

6. Phase noise
==============

The DCO's phase noise is an estimate from simulated sensitivities and device noise, because ngspice
has no periodic noise analysis. The dco bench takes each ring node's impulse sensitivity from 24
charge kicks of 1 fC, reads the noise currents of the devices local to each stage by ``.noise`` with
the ring frozen at 12 points of its cycle, and refers the starve chain's noise through the measured
sensitivity of the frequency to a current at each node. The figures below are those of the dco bench
on the schematic in the CI run at 94b7843. The design note "dco: phase noise above the -98 dBc/Hz
design aim" gives the same figures from ``signoff sim signoff/boxtick.toml dco --corner C``.

The estimate by source (dBc/Hz) is given below.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 10 14 10 10 10 10

   * - corner
     - carrier (MHz)
     - offset
     - total
     - starve mirrors
     - ring
     - bias core
     - DAC
     - filter
   * - tt
     - 838.2
     - 100 kHz
     - -64.0
     - -74.6
     - -70.4
     - -65.9
     - -86.4
     - -77.4
   * - tt
     -
     - 1 MHz
     - -95.3
     - -100.2
     - -97.7
     - -109.2
     - -107.9
     - -116.1
   * - tt
     -
     - 10 MHz
     - -118.3
     - -121.5
     - -122.3
     - -136.4
     - -128.2
     - -155.7
   * - ss
     - 820.2
     - 100 kHz
     - -65.8
     - -77.4
     - -67.5
     - -72.5
     - -90.0
     - -83.0
   * - ss
     -
     - 1 MHz
     - -93.2
     - -100.6
     - -94.2
     - -115.6
     - -110.9
     - -122.2
   * - ss
     -
     - 10 MHz
     - -116.2
     - -121.3
     - -118.0
     - -145.4
     - -130.9
     - -163.3
   * - ff
     - 873.9
     - 100 kHz
     - -58.6
     - -69.6
     - -78.1
     - -59.3
     - -82.0
     - -71.6
   * - ff
     -
     - 1 MHz
     - -94.6
     - -96.8
     - -105.5
     - -102.1
     - -103.9
     - -109.7
   * - ff
     -
     - 10 MHz
     - -117.0
     - -118.9
     - -129.6
     - -130.4
     - -123.0
     - -150.5

Referred to 800 MHz, L(1 MHz) at tt is -95.7 dBc/Hz, against the design aim of -98 dBc/Hz (Boxtick:
architecture and budgets, section Blocks). The ring nfets lead at tt and ss, and the starve chain
ahead of vn at ff. The closed loop's integrated jitter and spur are model rows, and the model gives
no figure on this noise (section 8).

7. Power
========

The power of every analog block together, locked near 795 MHz with the 1 pF spine load at tt, is
9.09 mW against the 24 mW limit. It is the supply power of the transistor run of the loop bench
(schematic, CI run at 94b7843), and leaves out the logic and its output buffers, which the bench
supplies apart.

The block figures below come from the block benches of the same run, at tt unless the table says
otherwise. The budgets for 800 MHz at tt, which sum to 12.3 mW, are those of the architecture
document (Boxtick: architecture and budgets, section Budgets).

.. list-table::
   :header-rows: 1
   :widths: 14 12 34 40

   * - block
     - budget (mW)
     - figure
     - run
   * - bias
     - 0.3
     - 62.2 uA (0.11 mW)
     - dco bench, bias supply
   * - dco
     - 4
     - 2087 uA (3.76 mW)
     - dco bench, in the band of the loop's preset near 800 MHz
   * - mmd
     - 1
     - not measured apart
     -
   * - prescaler
     - 0.5
     - not measured apart
     -
   * - cancel
     - 1
     - 735 uA (1.32 mW) at tt and 739 uA (1.26 mW) at ss
     - dline bench
   * - outbuf
     - 4
     - 4.49 mW at 900 MHz into 1 pF
     - outbuf bench, driven from a copy of the DCO output stage on its own supply
   * - logic
     - 1.5
     - not measured
     - the flow's power report uses its default switching activity, so its figure is no estimate
   * - analog blocks together
     -
     - 9.09 mW near 795 MHz
     - loop bench, transistor run

The cancellation path draws more than its budget because of the larger multiplexer cell (section 8).

8. Known misses
===============

The rows and design aims below are not met. Each is listed in the project's pending list with its
best figure. A figure without a named run comes from the CI run at 94b7843 on schematics.

.. list-table::
   :header-rows: 1
   :widths: 20 42 38

   * - item
     - best figure and its run
     - reason
   * - bandwidth, peaking, jitter, spur (model)
     - Not measured. The model bench stops in its TRACK run (CI run at 94b7843). On development fits with the DCO at -98 dBc/Hz the model gave 0.65 to 1.05 MHz, at most 0.81 dB, 10.5 to 11.1 ps at tt and ss, and -42.5 dBc.
     - The DCO's flicker FM makes the loop slip cycles at beta_P 50 ppm (4 missed edges in 8,192 cycles on 16 + 0 at tt). A sweep of beta_P from 50 to 100 ppm and of K_I/K_P from 1/128 to 1/8 on the CI run's fits (doc/runs/model_sweep.txt) found no setting that holds both channels at ff for 2.6 ms. At tt, 100 ppm with 1/32 gave 1.79 and 0.81 MHz, 1.47 and 2.44 dB, and 11.7 ps on 15 + 59000 while 16 + 0 slipped. The DCO's frequency wander of 69 to 199 ppm rms from 10 kHz to 1 MHz exceeds what a decision corrects (doc/notes/model-loop-gain-sweep.rst).
   * - cold_start (model)
     - Not measured. Without the DCO noise (doc/runs/model_cold_start.txt), channels away from integers lock within 21.73 us at every corner, while from reset trims 15 + 64 took up to 47.61 us and 15 + 65472 did not lock in three of nine starts.
     - The model bench stops on the DCO noise. Reset trims leave a phase step at each wrap of the residue near rational channels.
   * - agreement
     - 134.9 %, 130.8 % and 64.9 % at tt, ss and ff, against 20 %.
     - The DAC overshoots a step by 4 to 15 % and settles over some 30 ns, which the fitted table does not hold.
   * - DCO phase noise
     - L(1 MHz) -95.3, -93.2 and -94.6 dBc/Hz at tt, ss and ff (estimate, dco bench), against the -98 dBc/Hz design aim. The best trial ring reached -98.3 dBc/Hz with only 4.7 % of fine range (dcoq trial bench at tt, build/sim/dcop-v6-tt).
     - Ring nfets lead at tt and ss, the starve chain at ff.
   * - DCO band drift
     - -762 ppm at 20 ns and -31 ppm at 500 ns after start-up at tt (scratch deck of bias, DCO and mmd, run folder build/sim/dckp-drift-base-tt).
     - The off units of the band bank float. A keeper would hold them within 20 ppm from 300 ns but lifts the plates above the supply.
   * - DCO fine settling
     - 10.30, 13.56 and 8.61 ns at tt, ss and ff (dco bench), against 8.74, 11.08 and 6.62 ns on the first ring.
     - The wider ring's tails put about 4 pF on vn.
   * - DCO fine step spread
     - 66.1 to 346.7 ppm a code over the corners and crossings (dco bench, crossing runs outside CI), against 100 to 260 ppm planned.
     - The FLL's clamp of 100 to 280 ppm then mis-scales K_P at the ends.
   * - mux_match
     - 1.48 to 2.34 ps over 10 samples at ss (dline bench), eight samples over 1.5 ps.
     - Tap and multiplexer mismatch, with part of the figure a unit-delay trend of the bench.
   * - element_match
     - 1.06 to 1.77 % over 10 samples at ss (dline bench), one sample over 1.5 %.
     - The starve device cannot grow without losing the trim range.
   * - fine_trim_step
     - 0.673 ps at tt and 0.758 ps at ff (dline bench), against 0.5 ps.
     - The delay rises 3 to 4 times faster with diode width at low codes.
   * - cancellation path power
     - 739 uA (1.26 mW) at ss, and 729 to 747 uA over the 10 mismatch samples (dline bench), against the 1 mW budget.
     - Larger multiplexer cell for the mux spread.
   * - band search time
     - 230 cycles (4.6 us) against the 4.1 us budget, ACQ at 16.47 us against 16.1 us (model, tt fits).
     - Each 32-cycle count waits 6 cycles for the count lag and the bank.
   * - phase in TRACK (behavioural loop)
     - 1 to 3 of 50 seeds a gain exceed 30 ps rms over some 32-cycle window, largest 65.4 ps (strict xfail in pytest, CI run).
     - TRACK can start up to 1.8 K_P off after a 32-cycle middle-gear window.
   * - setup, hold and routing of the logic
     - +0.16 ns at the slow corner, hold 0.09 ns, 0 violations on 19,999 cells (``make flow`` at bfeae6d, doc/runs/flow.txt), outside CI.
     - One run takes an estimated 45 minutes or more on 3 cores, because the filter's candidate words raise the logic to 19,140 cells, so the rows have no CI figure.
   * - fine range against drift
     - No row yet. The least fine range is 9.2 % at ss in the CI run and 6.94 % at ss with low passives (crossing run).
     - No figure shows that the fine range covers supply and temperature drift with the band held, and there is no coarse control.

The parts below are not built yet, so their rows have no figure.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - part
     - state
   * - cancellation path layout
     - Not drawn, so residual and every other row stand on the schematic and nothing is extracted.
   * - logic flow in CI (setup, hold, routed)
     - The stock OpenROAD flow runs outside CI as ``make flow``, because one run of the logic after its timing repair (19,140 cells) takes an estimated 45 minutes or more on 3 cores. Its figures are in section 8.
   * - planted faults
     - No planted circuit fault moves a model row yet, and no layout fault exists.
   * - crossings
     - The delay lines have not run at the crossings on the current multiplexer, nor with passives against transistors.

9. Integration
==============

Supply. The analog blocks take vdd at 1.8 V, 5 % either way. The benches feed vdd from an ideal
source, so supply noise and IR drop are not covered by any figure here.

Reference. ``ref`` must be driven from a 50 ohm source. The loop bench drives it with 100 ps edges
through 50 ohm, and the analog top loads it with 25 fF for an estimated 200 um route. The floor plan
places the cancellation path next to the reference input to keep that route short. A reference that
stops for 64 clk_pre cycles (1.28 us at 800 MHz) sets ref_lost, forces lock_o low and lol_o high, and
holds the loop at the FLL's word until the reference returns and the sequence restarts.

Output. ``clk_out`` is specified into the 1 pF spine and has been simulated only into that load.

Register programming. The loop starts on 16 + 0 after reset. To change the channel or the loop
settings, the following order applies.

#. Write NINT and NFRAC. Both go to the shadow pair.
#. Write GEAR_ACQ, GEAR_TRK, MON_THR and TRIM_SET as needed. MON_THR should be scaled with the
   channel (0.5 % of 1,024 x N_total counts).
#. Write CTRL with enable, cal_enable and restart set (0x7). The restart takes the pair and starts
   again from BIAS. Writing restart with enable clear stops the loop.
#. Read STATUS. Check that refused is clear, then wait for lock. The read also clears a stale lol.
#. Watch lol_o or STATUS.lol after lock, and read STATUS to clear it.

The fabric clock runs during the whole start-up and moves in frequency through BAND and FLL. A
fabric that needs the final frequency must wait for lock_o.
