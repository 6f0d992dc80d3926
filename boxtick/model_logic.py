# ----------------------------------------------------------------------------
# model_logic.py  loop logic on clk_ld and the start-up sequence
# ----------------------------------------------------------------------------
import math

from boxtick import model as m


# ---------------------------------------------------------------- PI filter
class LoopFilter:
    """Gear-shifting PI filter in units of the 15-bit fine word, with K_P in word LSBs."""

    def __init__(self, word, kp, gear="acq16", shifting=True):
        if gear not in m.GEARS:
            raise ValueError(f"gear is one of {m.GEARS}, not {gear!r}")
        self.integral = float(word)
        self.kp = float(kp)
        self.gear = gear
        self.shifting = shifting
        self.reference = float(word)
        self.pending = False
        self.load = 0.0
        self.word = float(word)
        self.clear()

    def clear(self):
        self.count = 0
        self.integral_sum = 0.0
        self.word_sum = 0.0
        self.early_count = 0

    def steps(self, gear):
        multiple, ratio = m.GEAR_STEPS[gear]
        return multiple * self.kp, multiple * self.kp * ratio

    def step(self, early):
        """One ld: the word for this decision, and the integral for the next."""
        late = not early
        sign = 1.0 if late else -1.0
        p_step, i_step = self.steps(self.gear)
        apply = False
        if self.pending:
            toward = self.load >= self.integral if late else self.load <= self.integral
            apply = toward or self.count == m.GEAR_WINDOW - 1

        # shift: load the window's mean of the whole word, clamped near the old gear's word
        if apply:
            following = m.GEARS[m.GEARS.index(self.gear) + 1]
            p_next, i_next = self.steps(following)
            centre = self.integral + sign * (p_step - p_next)
            limit = m.SHIFT_LIMIT * self.kp
            base = min(max(self.load, centre - limit), centre + limit)
            self.word = base + sign * p_next
            self.integral = base + sign * i_next
            self.gear = following
            self.pending = False
            self.reference = base
            self.clear()
            return self.output()

        self.word = self.integral + sign * p_step
        integral = self.integral
        self.integral = min(max(self.integral + sign * i_step, 0.0), m.WORD_MAX + 0.999)
        if self.gear == "track" or not self.shifting:
            return self.output()

        # settle test over the gear's window
        if self.pending:
            self.count += 1
            return self.output()
        self.integral_sum += integral
        self.word_sum += min(max(self.word, 0.0), m.WORD_MAX + 0.999)
        self.early_count += early
        if self.count < m.GEAR_WINDOW - 1:
            self.count += 1
            return self.output()
        mean = self.integral_sum / m.GEAR_WINDOW
        density = self.early_count / m.GEAR_WINDOW
        following = m.GEARS[m.GEARS.index(self.gear) + 1]
        limit = self.steps(following)[0] / 2
        if abs(mean - self.reference) < limit and m.DENSITY[0] <= density <= m.DENSITY[1]:
            self.pending = True
            self.load = self.word_sum / m.GEAR_WINDOW
        self.reference = mean
        self.clear()
        return self.output()

    def output(self):
        return int(min(max(math.floor(self.word + 0.5), 0), m.WORD_MAX))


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
class LagRegulator:
    """K_P regulated on the ratio of the decisions' arcsine-corrected correlations at lags 2 and 1.

    White residue adds to the time error's variance alone, so it scales both correlations alike
    and leaves the ratio, which falls as the bandwidth rises. K_P moves by a sixteenth of itself
    after each window whose ratio lies off the target.
    """

    def __init__(self, kp16, target=m.LAG_TARGET, window=m.LAG_WINDOW):
        self.kp16 = int(kp16)
        self.target = target
        self.window = window
        self.signs = [1, 1]
        self.sums = [0, 0]
        self.count = 0

    def step(self, early):
        sign = -1 if early else 1
        self.sums[0] += sign * self.signs[1]
        self.sums[1] += sign * self.signs[0]
        self.signs = [self.signs[1], sign]
        self.count += 1
        if self.count < self.window:
            return self.kp16
        lag1 = math.sin(math.pi / 2 * self.sums[0] / self.window)
        lag2 = math.sin(math.pi / 2 * self.sums[1] / self.window)
        if lag2 > self.target * lag1:
            self.kp16 = min(self.kp16 + (self.kp16 >> 4), m.KP16_MAX)
        elif lag2 < self.target * lag1:
            self.kp16 = max(self.kp16 - (self.kp16 >> 4), m.KP16_MIN)
        self.sums, self.count = [0, 0], 0
        return self.kp16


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
        self.hold = hold
        self.dither = 0
        self.accumulator, self.carry, self.lfsr = 0, 0, m.LFSR_SEED
        self.selects = (0, 0, 0, 0)
        self.decision = False
        self.early = False
        self.code = int(word) >> m.DITHER_BITS
        self.lms = {"f": SignLms("f", trims[1]), "r": SignLms("r", trims[0])}
        self.lms_on = lms
        self.regulator = LagRegulator(kp16) if regulate else None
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
        if self.hold:
            self.word = self.forced_word
        else:
            self.word = self.filter.step(self.decision)
            if self.regulator is not None and self.filter.gear == "track":
                self.filter.kp = self.regulator.step(self.decision) / 16
        self.code, self.dither = m.fine_dither(self.word, self.dither)
        selects = m.mapper(self.accumulator)
        self.carry, self.accumulator = m.modulator(self.accumulator, self.nfrac, self.lfsr & 1)
        self.lfsr = m.lfsr_next(self.lfsr)

        # Without calibration the trims hold their presets, so the LMS is skipped to save time.
        if self.lms_on:
            calibrate = (not self.hold and self.filter.gear == "track"
                         and not (self.lms["f"].fail or self.lms["r"].fail))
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

    def count(self, start, cycles):
        """DCO edges over cycles reference periods from reference edge start, read from the prescaler."""
        t0, t1 = self.plant.ref_time(start), self.plant.ref_time(start + cycles)
        self.advance_to(t1)
        wraps0, phase0 = self.plant.prescaler(t0)
        wraps1, phase1 = self.plant.prescaler(t1)
        return (wraps1 - wraps0) * m.JOHNSON + phase1 - phase0


# ---------------------------------------------------------------- start-up sequence
def cold_start(fits, nint, nfrac, beta_ppm, seed=1, dac_gain=1.0, noise=True, bias_switch=True,
               track_cycles=1024, max_cycles=4096):
    """Reset to lock on one channel: BIAS, BAND, FLL, ALIGN, ACQ, TRACK, from reset trims.

    Returns the lock time (first 32-cycle window in TRACK after which every window stays within
    100 ppm until the end of the run, or inf), the FLL's gain, K_P and the gear times. TRACK runs
    for track_cycles, and at least one whole turn of the residue on a near-integer channel,
    because each turn moves the feedback edge by 16 (tau_f - T_v/16) while the trims are off.
    """
    turn = m.FRACTION // max(1, min(nfrac, m.FRACTION - nfrac)) if nfrac else 0
    hold = max(m.LOCK_HOLD, turn + 2 * m.LOCK_WINDOW)
    track_cycles = max(track_cycles, hold + m.LOCK_HOLD)
    max_cycles = max(max_cycles, track_cycles + 2048)
    n_total = nint + nfrac / m.FRACTION
    f_ref = float(fits["f_ref_hz"])
    target = n_total * f_ref
    start_band, start_word = 1 << 5, 1 << 14
    plant = m.Plant(fits, seed=seed, noise=noise, dac_gain=dac_gain, bias_switch=bias_switch,
                    codes=(start_band, start_word >> m.DITHER_BITS))
    logic = Logic(plant, nint, nfrac, start_word, 16, start_band, hold=True)
    edge = int(round(m.BIAS_S * f_ref))

    # BAND: binary search, a slower band while the count is high
    band = 0
    for bit in reversed(range(6)):
        logic.advance_to(plant.ref_time(edge))
        logic.band = band | (1 << bit)
        edge += m.SETTLE_CYCLES
        if logic.count(edge, m.BAND_COUNT) > m.BAND_COUNT * n_total:
            band |= 1 << bit
        edge += m.BAND_COUNT
    logic.advance_to(plant.ref_time(edge))
    logic.band = band
    band_us = plant.ref_time(edge) * 1e6

    # FLL: gain from a +-128-code step, then three corrections, with the bias filter's switch open
    if bias_switch:
        plant.set_bias_switch(False, plant.ref_time(edge))
    counts = []
    for step in (m.GAIN_STEP, -m.GAIN_STEP):
        logic.advance_to(plant.ref_time(edge))
        logic.forced_word = start_word + step * (1 << m.DITHER_BITS)
        edge += m.SETTLE_CYCLES
        counts.append(logic.count(edge, m.GAIN_COUNT))
        edge += m.GAIN_COUNT
    gain = (counts[0] - counts[1]) / (m.GAIN_COUNT * n_total) / (2 * m.GAIN_STEP) * 1e6
    gain_used = min(max(gain, m.GAIN_CLAMP_PPM[0]), m.GAIN_CLAMP_PPM[1])
    kp16 = m.kp_from_gain(beta_ppm, gain)
    word = float(start_word)
    for cycles in m.FLL_COUNTS:
        logic.advance_to(plant.ref_time(edge))
        logic.forced_word = int(min(max(round(word), 0), m.WORD_MAX))
        edge += m.SETTLE_CYCLES
        error_ppm = (logic.count(edge, cycles) / (cycles * n_total) - 1) * 1e6
        word -= error_ppm / gain_used * (1 << m.DITHER_BITS)
        edge += cycles
    word = int(min(max(round(word), 0), m.WORD_MAX))
    fll_us = plant.ref_time(edge) * 1e6

    # ALIGN: the mmd is held, then restarts on a reference edge
    logic.advance_to(plant.ref_time(edge))
    logic.forced_word = word
    edge += m.ALIGN_HOLD
    logic.advance_to(plant.ref_time(edge))
    plant.restart(plant.ref_time(edge))
    logic.reset_modulator()
    edge += m.ALIGN_WAIT
    logic.advance_to(plant.ref_time(edge))
    logic.filter = LoopFilter(word, kp16 / 16, "acq16")
    logic.hold = False
    align = plant.cycles

    # ACQ, MID and TRACK until the run ends
    times, edges, gears = [], [], []
    track_start = None
    while plant.cycles - align < max_cycles:
        result = logic.step()
        times.append(result["time_s"])
        edges.append(result["dco_cycles"])
        gears.append(logic.filter.gear)
        if track_start is None and logic.filter.gear == "track":
            track_start = len(times)
        if track_start is not None and len(times) - track_start >= track_cycles:
            break
    lock = lock_time(times, edges, gears, target, hold)
    return {"lock_us": lock * 1e6, "gain_ppm": gain, "kp16": kp16, "band": band, "word": word,
            "band_us": band_us, "fll_us": fll_us,
            "track_us": times[track_start] * 1e6 if track_start is not None else math.inf,
            "trims": logic.trims, "cal_fail": logic.lms["f"].fail or logic.lms["r"].fail}


def lock_time(times, edges, gears, target_hz, hold=m.LOCK_HOLD, window=m.LOCK_WINDOW):
    """Start of the first window in TRACK after which every window is within LOCK_PPM to the end of
    the run, at least hold cycles later, or inf."""
    starts = list(range(1, len(times) - window, window))
    good = []
    for start in starts:
        span = times[start + window] - times[start]
        error = (sum(edges[start + 1:start + window + 1]) / span / target_hz - 1) * 1e6
        good.append(gears[start] == "track" and abs(error) <= m.LOCK_PPM)
    if not good or not good[-1]:
        return math.inf
    index = len(good) - 1
    while index > 0 and good[index - 1]:
        index -= 1
    if starts[-1] + window - starts[index] < hold:
        return math.inf
    return times[starts[index]]
