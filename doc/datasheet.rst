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

The loop filter steps by shifts of K_P and forms one candidate word for each decision. A gear shift
loads the integral at one ld, and the new gear steps from the next. Each sign-LMS keeps one
correlation register, and the FLL sums the product of its correction one base-4 digit a cycle.
clk_ld is timed at 18.44 ns. That is the shortest ld period while the loop runs (12/13 of a reference
cycle) less the FLL's exit error of 0.1 %, and it holds because the filter, the LMS and the regulator
reload on every ld before ALIGN, when ld runs faster.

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
18.0. The performance tables of section 5 come from the sign-off run named at their head. Every
other figure names its own run. Unless stated otherwise, every run simulates transistor-level
schematics with junction areas and estimated wire loads. The cancellation path is drawn and
extracted, but its extracted netlist has run only in the delay-line bench at tt, outside the sign-off
configuration (section 8).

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
     - [7:0] trim_r, [15:8] trim_f preset before ALIGN on channels of that NINT. Each rise of lock
       without cal_fail writes the trims in use into the point. From reset trims the LMS has not yet
       calibrated them when lock first rises.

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
of BAND and ALIGN are those that the logic bench counted in its twelve cold starts (``signoff sim
signoff/boxtick.toml logic --corner tt --out build/sim/logc-logic``). The FLL's length is that of the
RTL's schedule, which the model repeats. Summing each correction's product one digit a cycle added
39 cycles to the 507 of the earlier logic. The time at which ACQ begins is that of the model on the tt
fits with the DCO noise left out and the FLL of 507 cycles (16.47 us, run folder
build/sim/loop-fits5-tt), plus those 39 cycles.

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
     - bias starts with the starve-bias filter shorted, held while the reference is lost
   * - BAND
     - 2
     - 230
     - 4.60
     - binary search over the 6 bank bits with the fine code at 512, one 32-cycle count a bit after a 6-cycle settle
   * - FLL
     - 3
     - 546
     - 10.92
     - gain measured on a step of 128 codes either way with two 128-cycle counts, K_P set to beta_P over that gain, then the word corrected after counts of 64 and 128 cycles, each correction's product summed one base-4 digit a cycle
   * - ALIGN
     - 4
     - 8
     - 0.16
     - the divider restarts on a reference edge
   * - ACQ
     - 5
     - from 862
     - from 17.25
     - acquisition gears 16x and 4x, each shift when the integral has settled over a 32-cycle balanced window
   * - TRACK
     - 6
     - while running
     -
     - tracking gear, regulated K_P, LMS calibration of both lines

In the same logic bench run, on the logic before its filter was made lean, the twelve cold starts
reached TRACK 19.9 to 21.9 us after reset. On the model's fits of each corner with the DCO noise left
out (doc/runs/model_cold_start.txt, fits of the CI run at 94b7843), the channels 12 + 0, 16 + 19661,
18 + 0 and 15 + 59000 came within 100 ppm 17.29 to 21.73 us after reset at DAC gains 0.8, 1.0 and
1.2. From reset trims the near-integer channel 15 + 64 took up to 47.61 us, and 15 + 65472 did not
lock in three of the nine starts. The logic now presets both trims before ALIGN from a trim curve by
NINT into which each rise of lock writes the trims in use, but on a first power-up that curve holds
its reset values. With the DCO noise that the fits estimate, the model's loop slips cycles in TRACK,
and a slip voids its run's rows. The cold-start row is therefore listed in section 8, and its
sign-off figure is in section 5.

The lock flag rises once the loop has spent 512 ld cycles in TRACK, the last 256-cycle window has held
96 to 160 early decisions, and the last monitor window is valid and within MON_THR. The monitor's
first window ends 1,024 reference cycles after ACQ begins, so by the RTL's rule the flag cannot rise
earlier than about 37.7 us after reset. Lock does not wait for the LMS. From reset trims the
fractional error is not yet cancelled when lock_o rises, and the calibration takes far longer than
the start-up. Lock drops, and lol is set, on a monitor window over MON_THR, a run of 1,024 equal
decisions, or a lost reference.

5. Performance
==============

The tables below hold every row of the sign-off configuration at tt (1.8 V, 27 C), ss (1.71 V,
125 C, high passives) and ff (1.89 V, -40 C, low passives). They are generated by
``tools/datasheet_tables.py`` from the values file of the run named at their head and must not be
edited by hand.

.. include:: datasheet_performance.rst

The loop rows come from the specification's two-run form. The settling run has the cancellation path
and bias on transistors with the DCO and divider behavioural, fitted at the corner, and gives lock and
lock_phase. The transistor run has every analog block on transistors for ten reference cycles and
gives lock_count, lock_sign, glitch, power and agreement. The aim, settling, phase and transistor
decks use the KLU solver.

The flow bench takes the logic through the stock OpenROAD flow once, times it at the flow's own slow
and fast Liberty corners with a 5 % derate, and estimates its power at tt from the routed netlist
with the toggle rates of a locked logic run. It gives the setup, hold and routed rows and the
project's logic_power row. Run alone on the machine (``signoff sim`` on a configuration holding only
the flow bench, NUM_CORES=3, run folder build/sim/s7-gate-flow), the logic with its clock gates
routed 13,532 cells in 24.3 minutes with no routing, antenna or unrouted-net violation, a setup slack
of +0.15 ns at the slow corner and a hold slack of +0.10 ns at the fast corner (33.25 minutes,
+0.09 ns and +0.09 ns before the gates, build/sim/s7-lean-flow). Its power is given in section 7.

Three benches were made faster since the CI run at 94b7843. The changes and the times measured
before and after them are listed below. Every run went through ``signoff sim signoff/boxtick.toml``
at the named corner, on a machine shared with other runs, except the model's, which ran alone in
Python.

.. list-table::
   :header-rows: 1
   :widths: 14 38 14 14 20

   * - bench
     - change
     - before
     - after
     - run
   * - loop, tt
     - KLU on the aim, settling, phase and transistor decks
     - 38.0 min, 64 CPU-min
     - 34.2 min, about 53 CPU-min
     - ``loop --corner tt``, load 9 to 10
   * - loop, ff
     - the same, and the phase run that aims the transistor run cut from 76 to 62 ns
     - 51.1 min at a load of 5, earlier settings
     - 32.6 min, about 54 CPU-min
     - ``loop --corner ff``, load 5 to 9
   * - dline, tt, ss and ff
     - resets through the multiplexers at the default truncation tolerance, probes stopped at the last tap
     - 12.7, 11.2 and 14.0 min
     - 8.8, 7.2 and 12.9 min
     - build/sim/s7-dline-tt, s7-dline-ss-mm and s7-dline-ff, load 9 to 11
   * - dline, ss mismatch samples
     - the same
     - 10.4 and 6.5 min
     - 6.0 and 5.7 min
     - build/sim/s7-dline-ss-mm
   * - model part of the model bench
     - TRACK runs in one loop with the selects worked ahead, a regulated run stopped at its first slip, output jitter continued from the record run
     - 2.3 to 4.0 CPU-min
     - 0.6 to 1.5 CPU-min
     - the model alone on the tt fits of build/sim/s7-model-tt, fitted and aim noise

Under KLU the loop's figures at tt moved only within the settling deck's numerical spread of 1 to
3 ps. The dline bench kept every probe, code and rest point, and its tap delays through the
multiplexers moved by 0.04 ps rms. The fast TRACK run repeats the model's reference loop bit for bit.
On the lean logic the loop bench at tt took 28.8 minutes (run folder build/sim/s7-int-loop-tt), and
its settling run entered TRACK on cycle 51 of 89. In the CI run at 9107f2e (.ci/run on a clean
clone, 23.5 minutes of wall time, doc/runs/ci_time.txt) the loop bench took 21.7 to 26.6
core-minutes a corner against its 37 and the dline bench 2.6 to 9.5 against its 10, while the model
bench took 19.8 to 21.2 against its 10.

6. Phase noise
==============

The DCO's phase noise is an estimate from simulated sensitivities and device noise, because ngspice
has no periodic noise analysis. The dco bench takes each ring node's impulse sensitivity from 24
charge kicks of 1 fC, reads the noise currents of the devices local to each stage by ``.noise`` with
the ring frozen at 12 points of its cycle, and refers the starve chain's noise through the measured
sensitivity of the frequency to a current at each node. The figures below are those of the dco bench
on the schematic in the CI run at 94b7843, and the DCO circuit has not changed since. The design note
"dco: phase noise above the -98 dBc/Hz design aim" gives the same figures from ``signoff sim
signoff/boxtick.toml dco --corner C``.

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

Referred to 800 MHz, L(1 MHz) at tt is -95.7 dBc/Hz. The design aims are -99 dBc/Hz at 1 MHz,
-72 dBc/Hz at 100 kHz and 30 ppm rms of frequency wander from 10 kHz to 1 MHz (Boxtick: architecture
and budgets, section Blocks), and no corner meets them. At 1 MHz the ring nfets lead at tt and ss,
and the starve chain ahead of vn at ff. At 100 kHz the bias core leads at tt and ff, because the
starve-bias filter passes its flicker. The model bench's fits put the wander at 69 to 199 ppm rms
over the corners (design note "model: no TRACK setting holds lock on the fitted DCO noise at ff").

The ISF's constant part includes the drift of the floating band plates during each kick window, so
the estimate overstates the ring's own flicker (Boxtick design review table, section 5, case R20).
The closed loop's integrated jitter and spur are model rows. On this noise the model's loop slips
cycles, which voids its runs' rows (section 8).

7. Power
========

The power of the transistor blocks together, locked near 795 MHz with the 1 pF spine load at tt, is
the supply power of the loop bench's transistor run. Section 5 gives it as the power row and as the
project's block_power row (at most 21 mW). It read 9.09 mW in the CI run at 94b7843 and again on the
lean logic (run folder build/sim/s7-int-loop-tt). The bench supplies the logic and its output buffers
apart, so the logic's power is the flow bench's figure.

The block figures below are at tt unless the table says otherwise. The budgets for 800 MHz at tt are
those of the architecture document (Boxtick: architecture and budgets, section Budgets), which holds
the whole IP to 18 mW.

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
     - dco bench, bias supply (CI run at 94b7843)
   * - dco
     - 4 to 8
     - 2087 uA (3.76 mW)
     - dco bench, in the band of the loop's preset near 800 MHz (CI run at 94b7843)
   * - mmd
     - 1
     - not measured apart
     -
   * - prescaler
     - 0.5
     - not measured apart
     -
   * - cancel
     - 1.3
     - 736.5 uA (1.33 mW) at tt and 741.7 uA (1.27 mW) at ss on the schematic, 784 uA (1.41 mW) at tt on the extracted block
     - dline bench (run folders build/sim/s7-dline-tt, s7-dline-ss-mm and s7-dline-x-tt)
   * - outbuf
     - 4
     - 4.49 mW at 900 MHz into 1 pF
     - outbuf bench, driven from a copy of the DCO output stage on its own supply (CI run at 94b7843)
   * - logic
     - 3
     - 9.36 mW
     - flow bench, routed netlist with the toggle rates of a locked logic run (run folder build/sim/s7-gate-flow)
   * - transistor blocks together
     - 21 (project row)
     - 9.09 mW near 795 MHz
     - loop bench, transistor run (CI run at 94b7843 and build/sim/s7-int-loop-tt)

The logic draws four times its 3 mW. Two thirds of it is the clock of its 1,766 flip-flops at 50 MHz,
because the FLL, band search and registers, which change little in lock, are not clock-gated yet.
Added to the 9.09 mW of the transistor blocks, it puts the whole IP near 21.5 mW at tt, inside the
specification's 24 mW but over the 18 mW of the budgets. The cancellation path draws more than the
1 mW of its block entry (Boxtick: architecture and budgets, section Blocks) because of the larger
multiplexer cell (section 8).

8. Known misses
===============

The rows and design aims below are not met. Each is listed in the project's pending list with its
best figure and the run that made it. A row's figures in the sign-off run are those of section 5.

.. list-table::
   :header-rows: 1
   :widths: 20 42 38

   * - item
     - best figure and its run
     - reason
   * - bandwidth, peaking, jitter, spur (model)
     - On the fitted DCO noise every regulated run slipped, which voids its rows, within 5,959 to 82,518 cycles at tt and 1,560 to 2,949 cycles at ff (``signoff sim signoff/boxtick.toml model --corner C --out build/sim/s7-model-C``). With every DCO noise source lowered to the design aim (doc/runs/model_aim.txt, on the model bench's fits of each corner) no run slipped, every bandwidth lay within 0.4 to 1.2 MHz, every peaking under 2 dB and the spur at -42.5 dBc, but the time-domain jitter read 26.3 to 70.5 ps.
     - The DCO's flicker FM, 69 to 199 ppm rms of frequency wander from 10 kHz to 1 MHz, exceeds what a decision corrects (design note "model: no TRACK setting holds lock on the fitted DCO noise at ff"). At the noise aim the regulator drives K_P down on undithered channels until the loop slews, and the slewing sets the jitter.
   * - bandwidth spread over channels (design aim)
     - 58, 19 and 73 % between 16 + 0, 15 + 59000, 15 + 64 and 12 + 32768 at tt, ss and ff, against 15 % (same runs at the noise aim, doc/runs/model_aim.txt).
     - The regulator holds the gain of the time error's narrow core, which narrows with K_P where the residue leaves no dither. A rule that raises K_P after a run of 128 equal decisions in a window gave 4.3 to 7.4 % on a scratch copy of the model and is not in the design (design note "model: the K_P regulator pulls undithered channels into slewing").
   * - cold_start (model)
     - Without the DCO noise (doc/runs/model_cold_start.txt, FLL of 507 cycles), channels away from integers lock within 21.73 us at every corner, while from reset trims 15 + 64 took up to 47.61 us and 15 + 65472 did not lock in three of nine starts. At the noise aim the slowest of 144 cold starts at ss took 31.4 us (doc/runs/model_aim.txt).
     - The model's runs slip on the fitted DCO noise. Reset trims leave a phase step at each wrap of the residue near rational channels, and the logic's trim curve holds its reset values on a first power-up. The FLL's 39 added cycles (0.78 us) are in neither run.
   * - agreement
     - 135.5 % at tt on the lean logic (loop bench, build/sim/s7-int-loop-tt), 127.5 % at ss in the CI rehearsal at bcbf369 and 64.2 % at ff (loop bench with KLU, design note "loop: run time of the two-run bench"), against 20 %.
     - The DAC overshoots a step by 4 to 15 % and settles over some 30 ns, which the fitted table does not hold. agreement_pct compares two bang-bang sequences over six cycles of the 16x slew, so one flipped decision moves it by tens of points, and the model is not yet replayed on the transistor run's own decisions (Boxtick design review table, section 5, case R17).
   * - lock_sign
     - 3 at ss in the CI rehearsal at bcbf369, all of them DCO periods that moved against their fine-word change, with no decision error. tt read 0 in that run, and ff 0 in the loop bench with KLU.
     - Likely the fine DAC's settling, 13.56 ns at ss, while the bench reads the period 3 ns after ld (case R15). Not traced further.
   * - logic_bench
     - 1 of 39 cases fails. In regulator_noise, with twice the DCO noise, the probe's loop gain reads 0.0622 against at least 0.0674 (logic bench on the lean logic, ``signoff sim signoff/boxtick.toml logic --out build/sim/s7-lean-logic``).
     - The case reads the gain over the last five of its 18 regulator windows while K_P is still rising. The filter matches the model in every cycle of the case, and a copy of the case run for 40 windows still read 0.0638 on this seed.
   * - logic_power
     - 9.36 mW at tt against 3 mW (flow bench, run folder build/sim/s7-gate-flow; 12.4 mW before the clock gates).
     - The idle clk_ref blocks are clock-gated, but 962 flip-flops stay clocked in lock, 721 of them on clk_ld (filter, both LMS, regulator, statistics, modulator).
   * - residual_bound
     - 1.026 at ff against 1.0 (dline bench, run folder build/sim/s7-dline-ff). tt and ss are met.
     - The ratio is taken over the fb line's mean fine step at its rest setting, 0.382 ps at ff.
   * - mux_match
     - 1.48 to 2.34 ps over 10 samples at ss (dline bench, CI run at 94b7843), eight samples over 1.5 ps. Two samples of the present bench read 1.45 and 1.72 ps (build/sim/s7-dline-ss-mm).
     - Tap and multiplexer mismatch, with part of the figure a unit-delay trend of the bench between two runs.
   * - element_match
     - 1.06 to 1.77 % over 10 samples at ss (dline bench, CI run at 94b7843), one sample over 1.5 %.
     - The starve device cannot grow without losing the trim range.
   * - fine_trim_step
     - 0.672 ps at tt and 0.758 ps at ff on the schematic (build/sim/s7-dline-tt and s7-dline-ff), and 0.759 ps at tt on the extracted block (build/sim/s7-dline-x-tt), against 0.5 ps.
     - The delay rises 3 to 4 times faster with diode width at low codes.
   * - cancellation path power
     - 741.7 uA (1.27 mW) at ss and 736.5 uA (1.33 mW) at tt on the schematic, 784 uA at tt on the extracted block (dline bench, same run folders), against the 1 mW block entry.
     - Larger multiplexer cell for the mux spread.
   * - DCO phase noise
     - L(1 MHz) -95.3, -93.2 and -94.6 dBc/Hz and L(100 kHz) -64.0, -65.8 and -58.6 dBc/Hz at tt, ss and ff (estimate, dco bench, CI run at 94b7843), against the design aims of -99 and -72 dBc/Hz. The best trial ring reached -98.3 dBc/Hz at 1 MHz with only 4.7 % of fine range (dcoq trial bench at tt, build/sim/dcop-v6-tt).
     - At 1 MHz the ring nfets lead at tt and ss and the starve chain at ff. At 100 kHz the bias core's flicker passes the starve-bias filter.
   * - DCO band drift
     - -762 ppm at 20 ns and -31 ppm at 500 ns after start-up at tt (scratch deck of bias, DCO and mmd, run folder build/sim/dckp-drift-base-tt).
     - The off units of the band bank float. A keeper to a level near the supply would hold them within 20 ppm from 300 ns but lifts the plates above the supply.
   * - DCO fine settling
     - 10.30, 13.56 and 8.61 ns at tt, ss and ff (dco bench, CI run at 94b7843), against 8.74, 11.08 and 6.62 ns on the first ring.
     - The wider ring's tails put about 4 pF on vn.
   * - DCO fine step spread
     - 66.1 to 346.7 ppm a code over the corners and crossings (dco bench, CI run at 94b7843 and crossing runs outside CI), against 100 to 260 ppm planned.
     - The FLL's clamp of 100 to 280 ppm then mis-scales K_P at the ends.
   * - band search and FLL time
     - BAND takes 230 cycles (4.6 us) against the 4.1 us budget, and the FLL 546 cycles against 507, so ACQ begins near 17.25 us against 16.1 us in the budget's sum (model on the tt fits, build/sim/loop-fits5-tt, and the RTL's schedule).
     - Each 32-cycle count waits 6 cycles for the count lag and the bank, and each correction's product takes 13 cycles.
   * - phase in TRACK (behavioural loop)
     - 1 to 3 of 50 seeds a gain exceed 30 ps rms over some 32-cycle window, largest 65.4 ps (strict xfail in pytest).
     - TRACK can start up to 1.8 K_P off after a 32-cycle middle-gear window.
   * - logic size and flow time
     - 12,254 cells after the flow's synthesis against 8,000, and 24.3 minutes on 3 cores against 20 (flow bench, build/sim/s7-gate-flow).
     - The FLL (2,917 generic cells), the registers (1,141) and the regulator (601) remain. Detailed route takes 15.1 of the 24.3 minutes.
   * - fine range against drift
     - No row yet. The least fine range is 9.2 % at ss (dco bench, CI run at 94b7843) and 6.94 % at ss with low passives (crossing run).
     - The drift with the band held, from lock at one end of the temperature range to the other, is not measured, and there is no coarse control in TRACK.

A second cut of the DCO was built on its own branch and is not in the design. It switches the fine
DAC's units straight into the ring's tail nodes, ties each off band plate to its ring node through a
keeper, filters the starve bias at about 2 kHz and gives the tails and DAC fingers L = 1.25 um. On
that branch the dco, divider and dco_steps benches met their rows at tt, ss and ff (run folders
build/sim/s7-dco-tt, s7-dco-ss and s7-dco-ff), the noise estimate read L(1 MHz) of -104.3 and
-103.2 dBc/Hz at tt and ss (build/sim/s7-noise-tt and s7-noise-ss), and the model bench met every
model row at tt (build/sim/m-model-tt). The loop bench's transistor run at tt then stopped
(build/sim/m-loop-tt). Its ring ran at 1.210 to 1.220 ns a period against 1.257 ns in the phase run
with the same codes, because it is under-resolved at the truncation tolerance of 7 that the
co-simulated decks use. The loop bench has not been rerun at every corner at a tighter tolerance, so
the cut stays out of the design (design note "loop: second-cut ring runs 3 % fast in the transistor
run").

The parts below are built in part or not yet, so their rows have no figure.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - part
     - state
   * - cancellation path layout
     - Drawn by ``layout/cancel.py`` (``make layout``), 28,104 um2 with 2,250 fF of extracted wiring. ``make layout-check`` on ``layout/cancel.toml`` gives zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match (602 devices, 34 ports) and the extracted netlist. The dline bench on the extracted block at tt without mismatch (build/sim/s7-dline-x-tt, 17.0 minutes) read a residual of 3.07 ps, a residual ratio of 0.969, a span of 1.742 ns, a fine step of 0.759 ps and an element sigma of 1.22 %, with the unit delay about 14 % longer than on the schematic (design note "cancel: delay-line bench on the extracted block, tt"). At ss the extracted ref line's fastest unit delay lies above the 7T/128 that a channel near 900 MHz needs, so such channels cannot be calibrated there and the residual row fails at ss on the extracted block. Its configuration is not in the sign-off run, because that row would cost some 120 core-minutes, and the block is not back in the loop.
   * - settling run and agreement
     - The settling run's DCO carries no fitted noise, agreement_pct does not replay the model on the transistor run's decisions, and code changes are not judged by size (Boxtick design review table, section 5, cases R16 to R18).
   * - planted faults
     - No planted circuit fault moves a model row yet. No layout fault exists, because the drawn block's configuration is not in the sign-off run.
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
fabric that needs the final frequency must wait for lock_o. A fabric that needs the specified jitter
on a fractional channel must also allow, after a first power-up, for the LMS's calibration of both
lines, which goes on long after lock_o rises (section 4).
