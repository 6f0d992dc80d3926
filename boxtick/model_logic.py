# ----------------------------------------------------------------------------
# model_logic.py  loop logic on clk_ld and the start-up sequence
# ----------------------------------------------------------------------------
import math

import numpy as np

from boxtick import model as m

# ---------------------------------------------------------------- start-up timing
# Reference cycles as the control logic counts them, beside the sequence constants in boxtick.model.
BAND_SETTLE       = 6           # a bank change to the first sample of its count
WORD_SETTLE       = 8           # a fine word change to the first sample of its count
RECIPROCAL_CYCLES = 18          # the gain's 17-bit reciprocal, from the last gain count's apply
CORRECTION_COUNTS = (64, 128)   # counts after the first correction, which uses the gain counts
PRODUCT_CYCLES    = 14          # the serial product of the count's error and the gain's reciprocal


# ---------------------------------------------------------------- PI filter
FRAC      = 11                          # fraction bits of the integral
INTEG_MAX = (1 << (15 + FRAC)) - 1
KP_DELAY  = 1                           # ld edges from the regulator's K_P to the filter's word

# Shift bounds on the loaded mean against the integral, in K_P, by gear and decision (late, early).
# Either keeps the word's move at a shift within 12 K_P.
SHIFT_BOUNDS = {"acq16": ((0, 16), (-16, 0)), "mid4": ((-8, 8), (-8, 8))}


class LoopFilter:
    """Gear-shifting PI filter as the logic computes it: the integral in 2^-11 LSB of the 15-bit
    fine word, K_P in 1/16 LSB, and a shift that loads the integral at one ld and steps in the new
    gear from the next."""

    def __init__(self, word, kp, gear="acq16", shifting=True):
        if gear not in m.GEARS:
            raise ValueError(f"gear is one of {m.GEARS}, not {gear!r}")
        if not 0 <= int(word) <= m.WORD_MAX or int(word) != word:
            raise ValueError(f"word {word!r} is not a 15-bit fine word")
        self.integ = int(word) << FRAC
        self.kp = kp
        self.gear = gear
        self.shifting = shifting
        self.reference_bits = self.integ
        self.pending = False
        self.first = True
        self.load_bits = 0
        self.word = int(word)
        self.last_word = self.integ
        self.clear()

    # K_P is held as kp16, so that every step is an exact shift of it
    @property
    def kp(self):
        return self.kp16 / 16

    @kp.setter
    def kp(self, value):
        kp16 = round(value * 16)
        if abs(kp16 - value * 16) > 1e-9 or not 0 <= kp16 <= m.KP16_LIMIT:
            raise ValueError(f"K_P {value!r} is not a 12-bit count of 1/16 LSB")
        self.kp16 = kp16

    @property
    def integral(self):
        return self.integ / (1 << FRAC)

    @property
    def reference(self):
        return self.reference_bits / (1 << FRAC)

    @property
    def load(self):
        return self.load_bits / (1 << FRAC)

    def clear(self):
        self.count = 0
        self.integral_sum = 0
        self.word_sum = 0
        self.early_count = 0

    def steps(self, gear):
        """(P, I) of a gear in integral units."""
        unit = self.kp16 << 7
        multiple, ratio = m.GEAR_STEPS[gear]
        return unit * multiple, int(unit * multiple * ratio)

    def step(self, early, probe=0):
        """One ld: the word for this decision, and the integral for the next.

        probe (-1, 0 or +1) moves TRACK's word by twice K_P, as the K_P regulator asks.
        """
        late = not early
        sign = 1 if late else -1
        unit = self.kp16 << 7
        p_step, i_step = self.steps(self.gear)
        value = self.integ + sign * p_step + (2 * probe * unit if self.gear == "track" else 0)
        self.word = min(max((value + (1 << (FRAC - 1))) >> FRAC, 0), m.WORD_MAX)

        # The word enters the window's sum one ld late, as in the logic.
        last_word, self.last_word = self.last_word, min(max(value, 0), INTEG_MAX)
        integ = self.integ
        stepped = min(max(integ + sign * i_step, 0), INTEG_MAX)
        if self.gear == "track" or not self.shifting:
            self.integ = stepped
            return self.word

        # shift: the integral takes the clamped mean now, the new gear steps from the next ld
        distance = self.load_bits - integ
        if self.pending and ((distance >= 0 if late else distance <= 0) or self.count == m.GEAR_WINDOW - 1):
            low, high = SHIFT_BOUNDS[self.gear][0 if late else 1]
            self.integ = min(max(integ + min(max(distance, low * unit), high * unit), 0), INTEG_MAX)
            self.gear = m.GEARS[m.GEARS.index(self.gear) + 1]
            self.pending = False
            self.first = True
            self.clear()
            return self.word
        self.integ = stepped

        # settle test over the gear's window
        if self.pending:
            self.count += 1
            return self.word
        integral_sum = self.integral_sum + integ
        word_sum = self.word_sum + last_word
        early_count = self.early_count + int(bool(early))
        if self.count < m.GEAR_WINDOW - 1:
            self.integral_sum, self.word_sum, self.early_count = integral_sum, word_sum, early_count
            self.count += 1
            return self.word
        following = m.GEARS[m.GEARS.index(self.gear) + 1]
        limit = self.steps(following)[0] // 2 * m.GEAR_WINDOW
        error = integral_sum - self.reference_bits * m.GEAR_WINDOW
        low, high = (round(bound * m.GEAR_WINDOW) for bound in m.DENSITY)

        # A gear's first window only sets the reference, as in the logic.
        self.pending = -limit < error < limit and low <= early_count <= high and not self.first
        self.reference_bits = integral_sum // m.GEAR_WINDOW
        self.load_bits = word_sum // m.GEAR_WINDOW
        self.first = False
        self.clear()
        return self.word

    def output(self):
        return self.word


# ---------------------------------------------------------------- sign-LMS
class SignLms:
    """Sign-LMS of one line's trim: sign products accumulated against code minus its mean, a step past a threshold."""

    def __init__(self, line, trim):
        self.line = line
        self.raise_on_late = line == "r"
        self.mean = m.LMS_MEAN[line]
        self.corr = 0.0
        self.coarse, self.fine = trim >> 5, trim & 31
        self.end = 0
        self.fail = False
        self.spread = False
        self.spread_count = 0
        self.spread_cycle = 0
        self.code_used = 0
        self.code_last = 0

    @property
    def trim(self):
        return 32 * self.coarse + self.fine

    def step(self, enable, early, code):
        offset = self.code_used - self.mean
        self.mean += offset * m.LMS_MEAN_RATE
        total = self.corr - offset if early else self.corr + offset
        up, down = total >= m.LMS_THRESHOLD, total <= -m.LMS_THRESHOLD
        if enable and self.spread and not self.fail:
            self.corr = 0.0 if (up or down) else total
            if up or down:
                self.request(self.raise_on_late if up else not self.raise_on_late)

        # code spread over each window
        changes = self.spread_count + (self.code_used != self.code_last)
        self.spread_cycle += 1
        if self.spread_cycle == m.SPREAD_WINDOW:
            self.spread_cycle = 0
            self.spread_count = 0
            self.spread = changes >= m.SPREAD_MIN
        else:
            self.spread_count = changes
        self.code_last, self.code_used = self.code_used, code

    def request(self, raise_trim):
        if (self.fine != 31) if raise_trim else (self.fine != 0):
            self.fine += 1 if raise_trim else -1
            self.end = 0
        elif self.end == m.LMS_END - 1:
            self.end = 0
            if (self.coarse != 7) if raise_trim else (self.coarse != 0):
                self.coarse += 1 if raise_trim else -1
                self.fine = 16
            else:
                self.fail = True
        else:
            self.end += 1


# ---------------------------------------------------------------- K_P regulation
class KpRegulator:
    """K_P regulated in TRACK on the decisions' correlation with a probe of the regulator's own.

    The probe moves the word by K_P (s_0 - s_1) for LFSR bits s = +-1, a phase doublet of one
    proportional step, so the feedback edge whose decision sits in the decision register carries
    share s_3 + (1 - share) s_4 of it. The correlation of that decision with s_3 + s_4 is then
    K_bb x K_P x the DCO's step, the loop gain of a cycle, whatever sigma_t is. The register
    counts half of it, +-1 on cycles where s_3 = s_4. After each window of REG_WINDOW cycles
    whose early count is balanced, K_P moves by K_P/64 (at least one) towards the count
    REG_TARGET, held between the FLL's start / 8 and four times that start. An unbalanced window (a
    slip, a long excursion) leaves K_P alone. One call is one ld edge, as the logic registers it.
    """

    def __init__(self, kp_start, kp16=None):
        self.kp_start = int(kp_start)
        self.kp16 = int(kp_start if kp16 is None else kp16)
        self.active = False
        self.lfsr = m.PROBE_SEED
        self.total = 0
        self.count = 0
        self.early_count = 0
        self.windows = []

    @property
    def probe(self):
        """The word's probe for the registers as they stand: -1, 0 or +1."""
        if not self.active:
            return 0
        return (self.lfsr & 1) - ((self.lfsr >> 1) & 1)

    def bounds(self):
        return self.kp_start >> m.KP_FLOOR_SHIFT, min(self.kp_start << m.KP_CEILING, m.KP16_LIMIT)

    def step(self, enable, early):
        """One ld edge with the decision register's early bit before it."""
        if not enable:
            self.active = False
            self.lfsr = m.PROBE_SEED
            self.total, self.count, self.early_count = 0, 0, 0
            self.kp16 = self.kp_start
            return
        if self.active:
            old, older = (self.lfsr >> 3) & 1, (self.lfsr >> 4) & 1
            total = self.total + (0 if old != older else (1 if int(early) == old else -1))
            early_count = self.early_count + int(early)
            if self.count == m.REG_WINDOW - 1:
                self.windows.append((total, early_count, self.kp16))
                if m.REG_BALANCE[0] <= early_count <= m.REG_BALANCE[1] and total != m.REG_TARGET:
                    step = max(self.kp16 >> m.REG_SHIFT, 1)
                    low, high = self.bounds()
                    moved = self.kp16 - step if total > m.REG_TARGET else self.kp16 + step
                    self.kp16 = min(max(moved, low), high)
                self.total, self.early_count, self.count = 0, 0, 0
            else:
                self.total, self.early_count = total, early_count
                self.count += 1
        self.active = True
        self.lfsr = m.probe_lfsr_next(self.lfsr)


# ---------------------------------------------------------------- datapath on clk_ld
class Logic:
    """The loop's datapath on ld: decision capture, PI filter, fine dither, DSM, selects, LMS."""

    def __init__(self, plant, nint, nfrac, word, kp16, band, trims=(m.TRIM_RESET, m.TRIM_RESET),
                 gear="acq16", shifting=True, lms=True, hold=False, regulate=False):
        self.plant = plant
        self.nint, self.nfrac = int(nint), int(nfrac)
        self.band = int(band)
        self.filter = LoopFilter(word, kp16 / 16, gear, shifting)
        self.forced_word = int(word)
        self.crossing = [int(word)] * m.WORD_CROSSING
        self.hold = hold
        self.dither = 0
        self.accumulator, self.carry, self.lfsr = 0, 0, m.LFSR_SEED
        self.selects = (0, 0, 0, 0)
        self.decision = False
        self.early = False
        self.code = int(word) >> m.DITHER_BITS
        self.lms = {"f": SignLms("f", trims[1]), "r": SignLms("r", trims[0])}
        self.lms_on = lms
        # K_P reaches the filter's word on the ld after the regulator sets it, the probe through
        # one more register.
        self.regulator = KpRegulator(kp16) if regulate else None
        self.kp_pipe = [int(kp16)] * KP_DELAY
        self.probe_pipe = 0
        self.word = int(word)
        self.last = None

    def reset_modulator(self):
        self.accumulator, self.carry, self.lfsr = 0, 0, m.LFSR_SEED
        self.selects = (0, 0, 0, 0)

    @property
    def trims(self):
        return self.lms["r"].trim, self.lms["f"].trim

    def step(self):
        """One ld edge: every register takes its next value from the old ones, then the plant runs a cycle."""
        # A held word reaches the dither through the clk_ld synchroniser.
        if self.hold:
            self.word = self.crossing[-1]
            self.crossing = [self.forced_word] + self.crossing[:-1]
        elif self.regulator is None:
            self.word = self.filter.step(self.decision)
        else:
            regulator = self.regulator
            tracking = self.filter.gear == "track"
            self.filter.kp = self.kp_pipe[0] / 16
            self.word = self.filter.step(self.decision, self.probe_pipe)
            self.probe_pipe = regulator.probe
            regulator.step(tracking, self.decision)
            self.kp_pipe = self.kp_pipe[1:] + [regulator.kp16]
        self.code, self.dither = m.fine_dither(self.word, self.dither)
        selects = m.mapper(self.accumulator)
        self.carry, self.accumulator = m.modulator(self.accumulator, self.nfrac, self.lfsr & 1)
        self.lfsr = m.lfsr_next(self.lfsr)

        # The LMS runs whenever the loop does, in ACQ as well as TRACK, as the logic enables it.
        # Without calibration the trims hold their presets, so the LMS is skipped to save time.
        if self.lms_on:
            calibrate = not self.hold and not (self.lms["f"].fail or self.lms["r"].fail)
            self.lms["f"].step(calibrate, self.decision, self.selects[2])
            self.lms["r"].step(calibrate, self.decision, self.selects[3])
        self.selects = selects
        self.decision = self.early

        self.last = self.plant.cycle(self.band, self.code, self.nint - m.MMD_BASE + self.carry, selects[1],
                                     selects[0], self.lms["r"].trim, self.lms["f"].trim)
        self.early = self.last["early"]
        return self.last

    def advance_to(self, time):
        """Run ld cycles until the plant's phase is known at time."""
        while self.plant.ld_next <= time:
            self.step()

    def counter(self, edge):
        """The DCO count that the logic samples at reference edge index edge, COUNT_LAG cycles old."""
        self.advance_to(self.plant.ref_time(edge))
        wraps, phase = self.plant.prescaler(self.plant.ref_time(edge - m.COUNT_LAG))
        return wraps * m.JOHNSON + phase

    def count(self, edge, cycles):
        """DCO cycles counted over cycles reference periods from a sample at reference edge index edge."""
        first = self.counter(edge)
        return self.counter(edge + cycles) - first

    def set_word(self, edge, word):
        self.advance_to(self.plant.ref_time(edge))
        self.forced_word = int(word)


# ---------------------------------------------------------------- FLL arithmetic
def fll_gain(high_count, low_count, n_fix):
    """The FLL's gain step in 1/256 counts from its two 128-cycle counts, clamped to 100-280 ppm a code."""
    difference = high_count - low_count
    raw = 0 if difference <= 0 else (0x1FFFF if difference > 511 else difference << 8)
    low, high = (n_fix * m.GAIN_LOW_SCALE) >> 18, (n_fix * m.GAIN_HIGH_SCALE) >> 18
    return min(max(raw, low), high)


def gain_ppm(gain256, n_fix):
    """ppm a DAC code for a gain step in 1/256 counts."""
    return gain256 / 256 * 2e6 / n_fix


def fll_kp(beta_ppm, gain256, n_fix):
    """K_P in 1/16 LSB of the fine word: beta_P x 512 over the gain, rounded as the logic divides."""
    divisor = m.MILLION_OVER_64 * gain256
    quotient = (int(beta_ppm) * n_fix * 1024 + (divisor >> 1)) // divisor
    return min(quotient, m.KP16_LIMIT)


def fll_correct(word, measured, n_fix, gain256, cycles):
    """The fine word after a count of cycles reference periods, less the counted error over the gain."""
    inverse = ((1 << 30) // gain256) & 0x1FFFF
    shift, scale = {64: (10, 24), 128: (9, 25), 256: (8, 26)}[cycles]
    error = (measured << 16) - ((n_fix << 16) >> shift)
    error = min(max(error, -(1 << 29)), 1 << 29)
    correction = (error * inverse + (1 << (scale - 1))) >> scale
    correction = min(max(correction, -32767), 32767)
    return min(max(word - correction, 0), m.WORD_MAX)


# ---------------------------------------------------------------- start-up schedule
def band_schedule():
    """The band search from the edge that takes its start: (bank edge, first sample, cycles) of each
    bit's count, and the edge that sets the last bank and raises done."""
    period = BAND_SETTLE + m.BAND_COUNT
    steps = [(bit * period, bit * period + BAND_SETTLE, m.BAND_COUNT) for bit in range(6)]
    return steps, 6 * period


def fll_schedule():
    """The FLL from the edge that takes its start: (word edge, first sample, cycles) of each count,
    and the edge that sets the last word and raises done. Each count's result is applied one cycle
    after it, the first correction waits for the gain's reciprocal, and every corrected word waits
    PRODUCT_CYCLES more for its registered product."""
    steps, edge = [], 0
    for index, cycles in enumerate((m.GAIN_COUNT, m.GAIN_COUNT) + CORRECTION_COUNTS):
        if index == 2:
            edge += RECIPROCAL_CYCLES
        if index >= 2:
            edge += PRODUCT_CYCLES
        steps.append((edge, edge + WORD_SETTLE, cycles))
        edge += WORD_SETTLE + cycles + m.APPLY_CYCLES
    return steps, edge + PRODUCT_CYCLES


def startup_cycles():
    """Reference cycles from the entry of BIAS, BAND, FLL and ALIGN to that of the next state."""
    return {"bias": m.BIAS_CYCLES,
            "band": m.START_CYCLES + band_schedule()[1] + m.DONE_CYCLES,
            "fll": m.START_CYCLES + fll_schedule()[1] + m.DONE_CYCLES,
            "align": m.ALIGN_HOLD + m.ALIGN_WAIT}


# ---------------------------------------------------------------- start-up sequence
def cold_start(fits, nint, nfrac, beta_ppm, seed=1, dac_gain=1.0, noise=True, bias_switch=True, cycles=None,
               residue_reset=True, trim_preset=True, regulate=True):
    """Reset to lock on one channel: BIAS, BAND, FLL, ALIGN, ACQ and TRACK.

    With trim_preset the trims are set for the channel before ALIGN, from the corner's trim curve
    at the channel's T_v (channel_trims), and otherwise stay at their reset value. With regulate
    the K_P regulator runs in TRACK from the FLL's K_P.

    The steps follow the control logic to the reference cycle (band_schedule and fll_schedule, the
    start and done cycles, the count's sampling lag and the word's crossing into clk_ld), and the
    loop runs cycles divider cycles from ACQ (by default 4,096, or four turns of the residue and
    1,024 more on a near-integer channel). Returns lock_us (lock_time), the lock flag's time, the FLL's
    gain and K_P, the state times, the error after each wrap of the residue once locked, and the
    longest run of equal decisions after lock, and the slips from ACQ on. With residue_reset the
    modulator and the selects restart with the mmd in ALIGN, as the logic does.
    """
    n_total = nint + nfrac / m.FRACTION
    n_fix = (int(nint) << m.FRACTION_BITS) + int(nfrac)
    f_ref = float(fits["f_ref_hz"])
    target = n_total * f_ref
    turn = m.FRACTION // max(1, min(nfrac, m.FRACTION - nfrac)) if nfrac else 0
    if cycles is None:
        cycles = 4 * turn + 1024 if turn >= m.LOCK_HOLD else 4096
    middle = 1 << 14
    plant = m.Plant(fits, seed=seed, noise=noise, dac_gain=dac_gain, bias_switch=bias_switch,
                    codes=(32, middle >> m.DITHER_BITS))
    logic = Logic(plant, nint, nfrac, middle, 16, 32, hold=True, regulate=regulate)
    edge = m.RESET_CYCLES + m.BIAS_CYCLES

    # BAND: a bit is kept while the DCO counts fast, because a higher band is slower
    start = edge + m.START_CYCLES
    steps, done = band_schedule()
    band = 0
    for bit, (change, sample, window) in zip(reversed(range(6)), steps):
        logic.advance_to(plant.ref_time(start + change))
        logic.band = band | (1 << bit)
        if logic.count(start + sample, window) << (m.FRACTION_BITS - 5) > n_fix:
            band |= 1 << bit
    logic.advance_to(plant.ref_time(start + done))
    logic.band = band
    edge = start + done + m.DONE_CYCLES
    fll_at = plant.ref_time(edge)

    # FLL: gain from a +-128-code step, with the bias filter's switch open, then the corrections.
    # The gain counts together read mid-scale over 256 cycles, so the first correction needs no count.
    if bias_switch:
        plant.set_bias_switch(False, fll_at)
    start = edge + m.START_CYCLES
    steps, done = fll_schedule()
    counts = []
    for index, (change, sample, window) in enumerate(steps):
        if index < 2:
            word = middle + (1 - 2 * index) * m.GAIN_STEP * (1 << m.DITHER_BITS)
        elif index == 2:
            gain256 = fll_gain(counts[0], counts[1], n_fix)
            kp16 = fll_kp(beta_ppm, gain256, n_fix)
            word = fll_correct(middle, counts[0] + counts[1], n_fix, gain256, 2 * m.GAIN_COUNT)
        else:
            word = fll_correct(word, counts[-1], n_fix, gain256, steps[index - 1][2])
        logic.set_word(start + change, word)
        counts.append(logic.count(start + sample, window))
    word = fll_correct(word, counts[-1], n_fix, gain256, steps[-1][2])
    logic.set_word(start + done, word)
    edge = start + done + m.DONE_CYCLES
    align_at = plant.ref_time(edge)
    if trim_preset:
        trim_f, trim_r = m.channel_trims(m.line_curves(fits), 1 / target)
        logic.lms = {"f": SignLms("f", trim_f), "r": SignLms("r", trim_r)}

    # ALIGN: the mmd is held, then restarts on a reference edge
    logic.advance_to(plant.ref_time(edge + m.ALIGN_HOLD))
    plant.restart(plant.ref_time(edge + m.ALIGN_HOLD))
    if residue_reset:
        logic.reset_modulator()
    edge += m.ALIGN_HOLD + m.ALIGN_WAIT
    logic.advance_to(plant.ref_time(edge))
    acq_edge, acq_at = edge, plant.ref_time(edge)
    for _ in range(m.RUN_CROSSING):
        logic.step()
    logic.filter = LoopFilter(logic.crossing[-1], kp16 / 16, "acq16")
    if regulate:
        logic.regulator = KpRegulator(kp16)
        logic.kp_pipe = [kp16] * KP_DELAY
    logic.hold = False
    slips = plant.slips

    # ACQ and TRACK, with the monitor's windows sampled as the logic samples them
    record = {"time": [], "edges": [], "track": [], "early": [], "q": [], "cycle": []}
    monitor, monitor_edge = [], acq_edge + 1
    monitor_first = logic.counter(monitor_edge)
    for _ in range(cycles):
        result = logic.step()
        record["time"].append(result["time_s"])
        record["edges"].append(result["dco_cycles"])
        record["track"].append(logic.filter.gear == "track")
        record["early"].append(result["early"])
        record["q"].append(logic.selects[2])
        record["cycle"].append(plant.cycles)
        if plant.ld_next > plant.ref_time(monitor_edge + m.MONITOR_WINDOW):
            monitor_edge += m.MONITOR_WINDOW
            count = logic.counter(monitor_edge)
            monitor.append((plant.ref_time(monitor_edge), count - monitor_first - m.MONITOR_WINDOW * n_total))
            monitor_first = count
    record = {key: np.asarray(value) for key, value in record.items()}

    lock = lock_time(record["time"], record["edges"], target)
    errors = window_errors(record["time"], record["edges"], target)
    after = record["time"] >= lock
    wraps = []
    if turn >= m.LOCK_HOLD and math.isfinite(lock):
        for index in np.nonzero((np.abs(np.diff(record["q"])) >= 8) & after[1:])[0] + 1:
            span = errors[index:index + m.DENSITY_WINDOW]
            if span.size == m.DENSITY_WINDOW:
                wraps.append(float(np.max(np.abs(span))))
    track = np.nonzero(record["track"])[0]
    return {"lock_us": lock * 1e6, "flag_us": lock_flag_time(record, monitor) * 1e6,
            "gain_ppm": gain_ppm(gain256, n_fix), "kp16": kp16, "band": band, "word": word,
            "fll_us": fll_at * 1e6, "align_us": align_at * 1e6, "acq_us": acq_at * 1e6,
            "track_us": record["time"][track[0]] * 1e6 if track.size else math.inf,
            "wrap_ppm": wraps, "longest_run": longest_run(record["early"][after]) if after.any() else 0,
            "trims": logic.trims, "cal_fail": logic.lms["f"].fail or logic.lms["r"].fail,
            "slips": plant.slips - slips, "kp16_end": logic.filter.kp * 16}


def window_errors(times, edges, target_hz, window=m.LOCK_WINDOW):
    """Frequency error in ppm averaged over the window cycles ending at each cycle (NaN before the first)."""
    times, edges = np.asarray(times, float), np.asarray(edges, float)
    errors = np.full(times.size, np.nan)
    if times.size > window:
        counted = np.cumsum(edges)
        cycles = counted[window:] - counted[:-window]
        errors[window:] = (cycles / (times[window:] - times[:-window]) / target_hz - 1) * 1e6
    return errors


def lock_time(times, edges, target_hz, window=m.LOCK_WINDOW, hold=m.LOCK_HOLD):
    """Lock within LOCK_PPM: the end of the first window of 32 divider cycles (about a reference
    cycle each) from which the frequency error averaged over 32 cycles stays within LOCK_PPM for
    the following 512 cycles, counted from the loop's first cycle in ACQ. inf where no such window
    lies in the run."""
    errors = window_errors(times, edges, target_hz, window)
    bad = np.concatenate(([0], np.cumsum(~(np.abs(errors) <= m.LOCK_PPM))))
    for index in range(window, len(times) - hold + 1):
        if bad[index + hold] == bad[index]:
            return float(times[index])
    return math.inf


def longest_run(decisions):
    """Length of the longest run of equal decisions."""
    decisions = np.asarray(decisions, bool)
    if decisions.size == 0:
        return 0
    changes = np.nonzero(np.diff(decisions.astype(int)))[0]
    bounds = np.concatenate(([-1], changes, [decisions.size - 1]))
    return int(np.max(np.diff(bounds)))


def lock_flag_time(record, monitor):
    """Time at which the lock flag would rise: 512 cycles in TRACK, the last 256-cycle window of
    decisions within 96 to 160 early ones, and the last monitor window within MON_THR. The flag's
    synchronisers (a few reference cycles) are left out. inf where it does not rise in the run."""
    track = 0
    window_early, window_ok, window_fill = 0, False, 0
    last_run, run = None, 0
    for index, time in enumerate(record["time"]):
        early = bool(record["early"][index])
        run = run + 1 if early == last_run else 1
        last_run = early
        track = track + 1 if record["track"][index] and run < m.RUN_LIMIT else 0
        window_early += early
        window_fill += 1
        if record["cycle"][index] % m.DENSITY_WINDOW == 0:
            window_ok = window_fill == m.DENSITY_WINDOW and m.DENSITY_RANGE[0] <= window_early <= m.DENSITY_RANGE[1]
            window_early, window_fill = 0, 0
        windows = [error for end, error in monitor if end <= time]
        if track >= m.FLAG_TRACK and window_ok and windows and abs(windows[-1]) <= m.MONITOR_LIMIT:
            return float(time)
    return math.inf
