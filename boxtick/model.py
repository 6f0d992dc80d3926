# ----------------------------------------------------------------------------
# model.py  sampled loop model fitted from the block benches
# ----------------------------------------------------------------------------
import bisect
import json
import math
from pathlib import Path

import numpy as np

from boxtick import model_noise


class FitsError(ValueError):
    pass


# ---------------------------------------------------------------- design constants
FRACTION_BITS = 16
FRACTION      = 1 << FRACTION_BITS
MMD_BASE      = 12
FB_TAPS       = 23
REF_TAPS      = 8
BANDS         = 64
FINE_MAX      = 1023
WORD_MAX      = (1 << 15) - 1
DITHER_BITS   = 5
TRIM_MAX      = 255
TRIM_RESET    = 0x90
LFSR_SEED     = 0xACE1
JOHNSON       = 16

# PI filter: proportional step as a multiple of K_P, and K_I as a share of that step
GEARS       = ("acq16", "mid4", "track")
GEAR_STEPS  = {"acq16": (16, 1 / 16), "mid4": (4, 1 / 16), "track": (1, 1 / 64)}
GEAR_WINDOW = 32
DENSITY     = (0.375, 0.625)
SHIFT_LIMIT = 12          # K_P a shift may move the word against the old gear

# K_P regulation in TRACK: the decisions correlated with the regulator's own probe of the word
PROBE_SEED     = 0x1B3C5
PROBE_BITS     = 17
REG_WINDOW     = 4096
REG_TARGET     = 184       # probe correlation a window for a loop gain of 0.09 a cycle
REG_SHIFT      = 5         # K_P moves by K_P / 32 a window
REG_BALANCE    = (1536, 2560)
KP_FLOOR_SHIFT = 3         # K_P held within the FLL's start / 8 ...
KP_CEILING     = 2         # ... and four times that start

# sign-LMS, as synthesised
LMS_THRESHOLD = 1024
LMS_MEAN_RATE = 1 / 256
LMS_END       = 256
SPREAD_WINDOW = 256
SPREAD_MIN    = 32
LMS_MEAN      = {"f": 7.5, "r": 3.5}

# start-up sequence, in reference cycles as the control logic counts them
RESET_CYCLES    = 3       # reset synchroniser, then OFF
BIAS_CYCLES     = 75
BAND_COUNT      = 32
GAIN_STEP       = 128     # DAC codes each way
GAIN_COUNT      = 128
GAIN_CLAMP_PPM  = (100.0, 280.0)
COUNT_LAG       = 3       # a count sample reads the DCO this many cycles before its edge
START_CYCLES    = 1       # a start pulse, registered, before the first settle
DONE_CYCLES     = 1       # a done pulse, registered, before the next state
APPLY_CYCLES    = 1       # the FLL's correction after each count
WORD_CROSSING   = 2       # clk_ld flops between a word from clk_ref and the fine dither
ALIGN_HOLD      = 4       # mmd held in reset, then restarted on a reference edge
ALIGN_WAIT      = 4
RUN_CROSSING    = 2       # clk_ld flops before the loop runs in ACQ

# fixed-point constants of the FLL's gain, K_P and correction
GAIN_LOW_SCALE  = 3355    # 100 ppm a code as 2^26 / 20000
GAIN_HIGH_SCALE = 9395    # 280 ppm a code as 2^26 x 7 / 50000
MILLION_OVER_64 = 15625
KP16_LIMIT      = 4095

# lock within LOCK_PPM: see model_logic.lock_time
LOCK_PPM        = 100.0
LOCK_WINDOW     = 32
LOCK_HOLD       = 512

# lock flag and loss of lock, as the lock detector and monitor apply them
FLAG_TRACK      = 512
DENSITY_WINDOW  = 256
DENSITY_RANGE   = (96, 160)
RUN_LIMIT       = 1024
MONITOR_WINDOW  = 1024
MONITOR_LIMIT   = 82      # MON_THR at reset, in DCO counts a window

# Starve-bias filter at the DCO (corner <= 100 kHz). Used only when the switch across its
# resistor is left open through BIAS and BAND, to show what the switch is for.
BIAS_FILTER_HZ = 100e3


# ---------------------------------------------------------------- fits
# The sampled DCO moves to a new code's rate fine_settle_s after ld, a step that loses the phase the
# DAC's settling loses once it has run out; this must come well before the cycle's last edge.
SETTLED_SHARE = 0.8

SCALARS = ("f_ref_hz", "kdco_ppm", "div_delay_s", "ld_delay_s", "div_width_s", "ld_width_s", "fine_settle_s",
           "tau_f_s", "tau_r_s", "saff_offset_s", "saff_sigma_s", "line_jitter_s")


def _number(fits, key, low=-math.inf, high=math.inf):
    if key not in fits:
        raise FitsError(f"fits lack {key!r}")
    value = fits[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitsError(f"fits {key!r} = {value!r} is not a finite number")
    if not low <= value <= high:
        raise FitsError(f"fits {key!r} = {value!r} lies outside {low}..{high}")
    return value


def _array(value, name, length=None, fewest=2, rising=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise FitsError(f"fits {name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < fewest or (length is not None and array.size != length):
        raise FitsError(f"fits {name} has shape {array.shape}, not {length or f'{fewest} or more'} values")
    if not np.all(np.isfinite(array)):
        raise FitsError(f"fits {name} holds a value that is not finite")
    if rising and np.any(np.diff(array) <= 0):
        raise FitsError(f"fits {name} does not rise")
    return array


def check_fits(fits, noise=True):
    """Raise FitsError unless fits holds every key of the contract, each finite and in range.

    With noise false the DCO noise estimate may be absent, for noiseless runs only.
    """
    if not isinstance(fits, dict):
        raise FitsError("fits are not a dict")
    for key in SCALARS:
        _number(fits, key)
    for key in ("f_ref_hz", "kdco_ppm", "div_delay_s", "ld_delay_s", "div_width_s", "tau_f_s", "tau_r_s"):
        if fits[key] <= 0:
            raise FitsError(f"fits {key!r} must be positive")
    for key in ("saff_sigma_s", "line_jitter_s", "fine_settle_s"):
        if fits[key] < 0:
            raise FitsError(f"fits {key!r} must not be negative")
    if (fits["div_delay_s"] + fits["ld_delay_s"] + fits["fine_settle_s"]) * fits["f_ref_hz"] > SETTLED_SHARE:
        raise FitsError("the fine code settles too late in the reference cycle for the sampled DCO")
    nint = _number(fits, "nint", 12, 18)
    nfrac = _number(fits, "nfrac", 0, FRACTION - 1)
    if nint != int(nint) or nfrac != int(nfrac) or nint + nfrac / FRACTION > 18.0:
        raise FitsError(f"channel {nint} + {nfrac}/65536 is not a legal pair")
    for key, top in (("trim_f", TRIM_MAX), ("trim_r", TRIM_MAX), ("preset_fine15", WORD_MAX), ("band", BANDS - 1)):
        value = _number(fits, key, 0, top)
        if value != int(value):
            raise FitsError(f"fits {key!r} = {value} is not a whole code")
    if not isinstance(fits.get("corner"), str):
        raise FitsError("fits lack the corner's name")

    # tuning map
    pairs = fits.get("bands_hz")
    try:
        pairs = np.asarray(pairs, dtype=float)
    except (TypeError, ValueError):
        raise FitsError("fits bands_hz is not a list of pairs") from None
    if pairs.shape != (BANDS, 2) or not np.all(np.isfinite(pairs)) or np.any(pairs <= 0):
        raise FitsError(f"fits bands_hz has shape {pairs.shape} or a value that is not a positive number")
    if np.any(pairs[:, 1] <= pairs[:, 0]):
        raise FitsError("fits bands_hz: fine 1023 is not faster than fine 0 in every band")
    codes = _array(fits.get("fine_codes"), "fine_codes", rising=True)
    hz = _array(fits.get("fine_hz"), "fine_hz", len(codes), rising=True)
    if codes[0] < 0 or codes[-1] > FINE_MAX or np.any(codes != np.round(codes)) or np.any(hz <= 0):
        raise FitsError("fits fine_codes must be whole DAC codes with positive frequencies")

    # lines and trims
    table = fits.get("trim_table")
    if not isinstance(table, dict):
        raise FitsError("fits lack trim_table")
    trims = _array(table.get("trim"), "trim_table.trim", rising=True)
    if trims[0] < 0 or trims[-1] > TRIM_MAX:
        raise FitsError("fits trim_table.trim lies outside 0..255")
    if np.any(trims != np.round(trims)):
        raise FitsError("fits trim_table.trim must be whole codes")
    for line in ("f", "r"):
        taus = _array(table.get(f"tau_{line}_s"), f"trim_table.tau_{line}_s", len(trims))
        if np.any(taus <= 0):
            raise FitsError(f"fits trim_table.tau_{line}_s must be positive")
    line_curves(fits)
    _array(fits.get("tap_f_s"), "tap_f_s", FB_TAPS, rising=True)
    _array(fits.get("tap_r_s"), "tap_r_s", REF_TAPS, rising=True)

    if not isinstance(fits.get("notes", []), list):
        raise FitsError("fits notes are not a list")
    if noise or "dco_noise" in fits:
        check_noise(fits.get("dco_noise"))
    return fits


def check_noise(noise):
    """Raise FitsError unless the DCO noise estimate holds its offsets, sources and total."""
    if not isinstance(noise, dict) or not isinstance(noise.get("sources"), dict) or not noise["sources"]:
        raise FitsError("fits dco_noise lacks its sources")
    offsets = _array(noise.get("offsets_hz"), "dco_noise.offsets_hz", fewest=13, rising=True)
    if offsets[0] <= 0:
        raise FitsError("fits dco_noise.offsets_hz must be positive")
    _number(noise, "carrier_hz", 1.0)
    levels = [_array(level, f"dco_noise.sources.{name}", len(offsets)) for name, level in noise["sources"].items()]
    total = _array(noise.get("total"), "dco_noise.total", len(offsets))
    summed = 10 * np.log10(np.sum([10 ** (level / 10) for level in levels], axis=0))
    if np.max(np.abs(summed - total)) > 1.0:
        raise FitsError("fits dco_noise.total is not the sum of its sources within 1 dB")


def load_fits(path):
    """The corner's fits from a JSON file, checked."""
    path = Path(path)
    if not path.is_file():
        raise FitsError(f"{path} is missing")
    try:
        fits = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitsError(f"{path}: {error}") from None
    return check_fits(fits)


# ---------------------------------------------------------------- blocks
def reference_time(index, f_ref_hz, phase_s=0.0):
    """Time of the reference's rising edge number index."""
    return phase_s + index / f_ref_hz


class Tuning:
    """The DCO's frequency against band and fine code, from the fitted map."""

    def __init__(self, fits, gain=1.0):
        pairs = np.asarray(fits["bands_hz"], dtype=float)
        self.log_low = np.log(pairs[:, 0])
        self.log_high = np.log(pairs[:, 1])
        self.band = int(fits["band"])
        # the measured fine curve, with the band's ends where it stops short of them
        codes = list(np.asarray(fits["fine_codes"], float))
        logs = list(np.log(fits["fine_hz"]))
        if codes[0] > 0:
            codes, logs = [0.0] + codes, [self.log_low[self.band]] + logs
        if codes[-1] < FINE_MAX:
            codes, logs = codes + [float(FINE_MAX)], logs + [self.log_high[self.band]]
        self.codes = np.array(codes)
        self.logs = np.array(logs)
        if np.any(np.diff(self.logs) <= 0):
            raise FitsError("the fitted fine curve and the band ends of the channel's band do not rise together")
        self.gain = gain
        self.cache = {}

    def log_hz(self, band, fine):
        """ln f at a band and fine code. Other bands take the fitted band's curve, scaled to their ends."""
        if band == self.band:
            return float(np.interp(fine, self.codes, self.logs))
        shape = (float(np.interp(fine, self.codes, self.logs)) - self.logs[0]) / (self.logs[-1] - self.logs[0])
        return self.log_low[band] + (self.log_high[band] - self.log_low[band]) * shape

    def hz(self, band, fine):
        key = (band, fine)
        if key not in self.cache:
            if not (0 <= band < BANDS and 0 <= fine <= FINE_MAX):
                raise ValueError(f"code ({band}, {fine}) out of range")
            middle = self.log_hz(band, FINE_MAX / 2)
            self.cache[key] = math.exp(middle + self.gain * (self.log_hz(band, fine) - middle))
        return self.cache[key]

    def word(self, band, target_hz):
        """Fine word (15 bits, fractional) that puts the DCO on target_hz in band."""
        low, high = 0.0, float(FINE_MAX)
        if not self.hz(band, 0) <= target_hz <= self.hz(band, FINE_MAX):
            raise ValueError(f"{target_hz / 1e6:.3f} MHz lies outside band {band}")
        for _ in range(50):
            middle = (low + high) / 2
            if self._hz_real(band, middle) < target_hz:
                low = middle
            else:
                high = middle
        return (low + high) / 2 * (1 << DITHER_BITS)

    def _hz_real(self, band, fine):
        middle = self.log_hz(band, FINE_MAX / 2)
        return math.exp(middle + self.gain * (self.log_hz(band, fine) - middle))

    def slope_ppm(self, band, fine, span=GAIN_STEP):
        """ppm per DAC code over +-span codes, as the FLL's gain step reads it."""
        low, high = max(0, fine - span), min(FINE_MAX, fine + span)
        return (self._hz_real(band, high) / self._hz_real(band, low) - 1) / (high - low) * 1e6

    def choose_band(self, target_hz):
        inside = [band for band in range(BANDS) if self.hz(band, 0) <= target_hz <= self.hz(band, FINE_MAX)]
        if not inside:
            raise ValueError(f"{target_hz / 1e6:.1f} MHz lies in no band")
        return min(inside, key=lambda band: abs(self.word(band, target_hz) / 32 - FINE_MAX / 2))


def dco_hz(tuning, band, fine10):
    """DCO frequency at a band and a 10-bit fine code."""
    return tuning.hz(int(band), int(fine10))


def fine_dither(word15, accumulator):
    """First-order delta-sigma of the word's 5 LSBs into the 10-bit DAC: (code, accumulator)."""
    total = accumulator + (word15 & 31)
    code = (word15 >> DITHER_BITS) + (total >> DITHER_BITS)
    return min(code, FINE_MAX), total & 31


def lfsr_next(state):
    """Dither LFSR, x^16 + x^14 + x^13 + x^11 + 1."""
    bit = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
    return ((state << 1) & 0xFFFF) | bit


def probe_lfsr_next(state):
    """The regulator's probe LFSR, x^17 + x^14 + 1, newest bit in bit 0."""
    bit = ((state >> 16) ^ (state >> 13)) & 1
    return ((state << 1) & ((1 << PROBE_BITS) - 1)) | bit


def modulator(accumulator, nfrac, dither):
    """First-order DSM with one-LSB dither: (carry, accumulator). The residue is accumulator / 2^16."""
    total = accumulator + nfrac + dither
    return total >> FRACTION_BITS, total & (FRACTION - 1)


def mapper(residue):
    """Residue (16 bits) to line selects: (nf, nr, q, r), with m = round(128 e)."""
    m = (residue + 256) >> 9
    q, r = m >> 3, m & 7
    return q + r, r, q, r


def trim_curve(table, line, anchor=None):
    """Unit delay of line "f" or "r" at each of the 256 trims, from the fitted table and an optional
    (trim, tau) anchor such as the calibrated trim.

    Where some coarse setting holds two fine codes, the curve is an offset for each coarse setting
    and a slope in the fine bits, because the fine range overlaps the next coarse step and the
    delay does not rise across a coarse boundary. A coarse setting that the table lacks takes its
    offset from a straight line through the others. A table with one code a setting (as sampled
    every 64 codes) is interpolated in the code instead.
    """
    codes = [int(code) for code in table["trim"]]
    taus = [float(value) for value in table[f"tau_{line}_s"]]
    if anchor is not None and int(anchor[0]) not in codes:
        codes.append(int(anchor[0]))
        taus.append(float(anchor[1]))
    order = np.argsort(codes)
    codes, taus = np.array(codes)[order], np.array(taus)[order]
    coarse, fine = codes >> 5, codes & 31
    offsets, slopes = {}, {}
    for group in np.unique(coarse):
        inside = coarse == group
        if np.unique(fine[inside]).size >= 2:
            slopes[group], offsets[group] = np.polyfit(fine[inside] - 16, taus[inside], 1)
    if not slopes:
        if np.any(np.diff(taus) <= 0):
            raise FitsError(f"trim table of line {line}: a larger code does not lengthen the unit delay")
        return np.interp(np.arange(TRIM_MAX + 1), codes, taus)
    if min(slopes.values()) <= 0:
        raise FitsError(f"a larger fine trim does not lengthen the unit delay of line {line}")
    slope = float(np.median(list(slopes.values())))
    for group in np.unique(coarse):
        if group not in offsets:
            inside = coarse == group
            offsets[group] = float(np.mean(taus[inside] - slope * (fine[inside] - 16)))
    known = np.array(sorted(offsets))
    line_fit = np.polyfit(known, [offsets[g] for g in known], 1) if known.size >= 2 else None
    curve = np.empty(TRIM_MAX + 1)
    for code in range(TRIM_MAX + 1):
        group = code >> 5
        if group in offsets:
            base = offsets[group]
        elif line_fit is not None:
            base = float(np.polyval(line_fit, group))
        else:
            raise FitsError(f"trim table of line {line} covers one coarse setting only")
        curve[code] = base + slopes.get(group, slope) * ((code & 31) - 16)
    if np.any(curve <= 0):
        raise FitsError(f"trim table of line {line} extends to a unit delay that is not positive")
    return curve


def line_curves(fits):
    """trim_curve of both lines, each anchored at its calibrated trim and unit delay."""
    return {line: trim_curve(fits["trim_table"], line, (fits[f"trim_{line}"], fits[f"tau_{line}_s"]))
            for line in ("f", "r")}


def channel_trims(curves, period_s):
    """(trim_f, trim_r) nearest tau_f = T_v/16 and tau_f - tau_r = T_v/128 on the lines' trim curves."""
    trim_f = int(np.argmin(np.abs(curves["f"] - period_s / 16)))
    trim_r = int(np.argmin(np.abs(curves["r"] - (curves["f"][trim_f] - period_s / 128))))
    return trim_f, trim_r


def unit_delay(table, line, trim):
    """Unit delay of line "f" or "r" at an 8-bit trim, from the fitted trim table."""
    if not 0 <= trim <= TRIM_MAX:
        raise ValueError(f"trim {trim} out of range")
    return float(trim_curve(table, line)[int(trim)])


def line_delay(taps, taps_tau, tau, count):
    """Delay through count elements of a line whose taps were fitted at unit delay taps_tau, now at tau."""
    return taps[0] + (taps[count] - taps[0]) * tau / taps_tau


def saff(dt_s, offset_s, noise_s=0.0):
    """Decision of the detector: early when fb_d leads ref_d by more than its offset."""
    return dt_s + noise_s < offset_s


def kp_from_gain(beta_ppm, gain_ppm):
    """K_P in 1/16 LSB of the 15-bit word for beta_P ppm, from a measured gain clamped to its range."""
    gain = min(max(gain_ppm, GAIN_CLAMP_PPM[0]), GAIN_CLAMP_PPM[1])
    return int(round(beta_ppm / (gain / (1 << DITHER_BITS)) * 16))


# ---------------------------------------------------------------- plant
class Plant:
    """Analog side of the loop, one divider cycle a call: DCO, mmd, prescaler, lines and SAFF.

    cycle() is called at each ld with the codes the logic drives after that ld. The modulus given
    is latched at the next div and closes the cycle after it. The selects and trims given are
    those that the next div edge meets in the lines. It returns that edge's decision (early, ready
    before the next ld), fb_d - ref_d (dt_s, NaN without a reference edge), the DCO edges of the
    cycle that it closes (dco_cycles), the time of its div edge (time_s) and of the next ld (ld_s).
    Reference edge index j comes at ref_time(j). restart() stands for the mmd's reset in ALIGN.
    """

    def __init__(self, fits, seed=1, noise=True, sources=None, dac_gain=1.0, bias_switch=True, codes=None):
        check_fits(fits, noise)
        self.fits = fits
        self.rng = np.random.default_rng(seed)
        self.tuning = Tuning(fits, dac_gain)
        self.table = fits["trim_table"]
        self.taps = {"f": [float(x) for x in fits["tap_f_s"]], "r": [float(x) for x in fits["tap_r_s"]]}
        self.curve = {line: curve.tolist() for line, curve in line_curves(fits).items()}
        self.taps_tau = {"f": self.curve["f"][int(fits["trim_f"])], "r": self.curve["r"][int(fits["trim_r"])]}
        self.lines = {}
        self.f_ref = float(fits["f_ref_hz"])
        self.div_delay = float(fits["div_delay_s"])
        self.ld_delay = float(fits["ld_delay_s"])
        self.delay = self.div_delay + self.ld_delay
        self.settle = float(fits["fine_settle_s"])
        self.width = float(fits["div_width_s"])
        self.offset = float(fits["saff_offset_s"])
        self.noise = noise
        self.saff_sigma = float(fits["saff_sigma_s"]) if noise else 0.0
        self.line_sigma = float(fits["line_jitter_s"]) if noise else 0.0
        self.bias_switch = bias_switch
        self.bias_level, self.bias_since = 0.0, 0.0
        self.dco_noise = DcoNoise(fits, self.rng, sources) if noise else None
        self.normals, self.drawn = [], 0

        # DCO phase: segments of (start time, edges at start, frequency)
        band, fine = codes if codes is not None else (int(fits["band"]), int(fits["preset_fine15"]) >> DITHER_BITS)
        self.frequency = self.tuning.hz(band, fine)
        self.starts, self.phases, self.rates = [0.0], [0.0], [self.frequency]
        self.edge_time = 1 / self.frequency
        self.edge_count = 1
        self.modulus = None
        self.ld_next = self.edge_time + self.delay
        self.fb_d = [-1.0, -1.0]
        self.early = False
        self.cycles = 0
        self.missed, self.extra = 0, 0

        # reference
        self.ref_hz = self.f_ref
        self.ref_start = 0.5 / self.f_ref
        self.ref_first = 0
        self.ref_next = 0
        self.modulation = None

    @property
    def slips(self):
        """Reference edges missed or doubled against divider cycles since the plant started."""
        return self.missed + self.extra

    def normal(self):
        if self.drawn >= len(self.normals):
            self.normals, self.drawn = self.rng.standard_normal(4096).tolist(), 0
        self.drawn += 1
        return self.normals[self.drawn - 1]

    # ---------------------------------------------------------------- DCO
    def dco_hz(self, band, fine10):
        return dco_hz(self.tuning, band, fine10)

    def set_bias_switch(self, closed, time_s):
        """Close or open the switch across the starve-bias filter's resistor at a time."""
        self.bias_level = self.bias(time_s)
        self.bias_since = time_s
        self.bias_switch = bool(closed)

    def bias(self, time):
        """Starve-bias share of its settled value at a time after reset.

        A closed switch holds the filter at the bias generator's level, taken as settled. An open
        one lets it charge through the filter from where it was left.
        """
        if self.bias_switch:
            return 1.0
        # Frequency is taken as proportional to the starve current, floored so that the ring runs.
        rest = (1.0 - self.bias_level) * math.exp(-(time - self.bias_since) * 2 * math.pi * BIAS_FILTER_HZ)
        return max(0.1, 1.0 - rest)

    def _segment(self, time, rate):
        """Start a segment at a time with a new rate, and return the phase there."""
        phase = self.phases[-1] + (time - self.starts[-1]) * self.rates[-1]
        self.starts.append(time)
        self.phases.append(phase)
        self.rates.append(rate)
        if len(self.starts) > 8192:
            del self.starts[:4096], self.phases[:4096], self.rates[:4096]
        return phase

    def line(self, name, trim):
        """Delay of line "f" or "r" through each count of elements at a trim."""
        key = (name, trim)
        if key not in self.lines:
            taps, tau = self.taps[name], self.curve[name][trim]
            self.lines[key] = [line_delay(taps, self.taps_tau[name], tau, count) for count in range(len(taps))]
        return self.lines[key]

    def phase(self, time):
        index = max(0, bisect.bisect_right(self.starts, time) - 1)
        return self.phases[index] + (time - self.starts[index]) * self.rates[index]

    def prescaler(self, time):
        """(wraps, johnson_phase) of the /16 prescaler sampled at a time: DCO edges = 16 wraps + phase."""
        edges = int(math.floor(self.phase(time) + 1e-9))
        return edges // JOHNSON, edges % JOHNSON

    @staticmethod
    def johnson_bits(johnson_phase):
        """ph[7:0] of the Johnson counter in a state 0..15 (state 0 is all low)."""
        if johnson_phase <= 8:
            return (1 << johnson_phase) - 1
        return 0xFF & ~((1 << (johnson_phase - 8)) - 1)

    # ---------------------------------------------------------------- reference
    def set_ref(self, hz):
        """Stop the reference (None) or restart it at hz from the next cycle, at a random phase."""
        now = self.edge_time
        if hz is None:
            self.ref_hz = None
            return
        self.ref_hz = float(hz)
        self.ref_start = now + (1 + self.rng.random()) / self.ref_hz
        self.ref_first = self.ref_next

    def ref_time(self, index):
        """Time of reference edge index, counted from the start of the run."""
        time = reference_time(index - self.ref_first, self.ref_hz, self.ref_start)
        if self.modulation is not None:
            time += self.modulation(index)
        return time

    def time_of(self, phase):
        index = max(0, bisect.bisect_right(self.phases, phase) - 1)
        return self.starts[index] + (phase - self.phases[index]) / self.rates[index]

    def restart(self, time):
        """Restart the mmd so that its count begins at the first DCO edge after time (ALIGN)."""
        self.edge_count = int(math.floor(self.phase(time))) + 1
        self.edge_time = self.time_of(self.edge_count)
        self.modulus = None
        self.ld_next = self.edge_time + self.delay

    def place_reference(self, dt_s, nr, trim_r):
        """Move the reference so that the last fb_d edge meets ref_d dt_s before it, and decide that edge."""
        ref_line = line_delay(self.taps["r"], self.taps_tau["r"], self.curve["r"][trim_r], nr)
        self.ref_hz = self.f_ref
        self.ref_start = self.fb_d[1] - dt_s - ref_line
        self.ref_first = self.ref_next
        self.ref_next += 1
        self.early = saff(dt_s, self.offset)
        return self.early

    # ---------------------------------------------------------------- one divider cycle
    def cycle(self, band, fine10, mod, nr, nf, trim_r, trim_f):
        if not (0 <= mod <= 7 and 0 <= nr < REF_TAPS and 0 <= nf < FB_TAPS and 0 <= trim_r <= TRIM_MAX
                and 0 <= trim_f <= TRIM_MAX):
            raise ValueError(f"mod {mod}, nr {nr}, nf {nf} or a trim ({trim_r}, {trim_f}) out of range")
        modulus = MMD_BASE + (mod if self.modulus is None else self.modulus)
        self.modulus = mod

        # old code until ld, the new one the DAC's settling delay after it
        ld = self.edge_time + self.delay
        rate = self.tuning.hz(int(band), int(fine10)) * self.bias(ld)
        moved = ld + self.settle
        phase = self._segment(moved, rate)
        remaining = self.edge_count + modulus - phase
        duration = remaining / rate
        if self.dco_noise is not None:
            duration += self.dco_noise.step()
        self.edge_time = moved + duration
        self.rates[-1] = remaining / duration
        self.edge_count += modulus
        self.cycles += 1

        # lines
        div = self.edge_time + self.div_delay
        line_sigma, normal = self.line_sigma, self.normal
        fb_d = div + self.line("f", trim_f)[nf]
        if line_sigma:
            fb_d += line_sigma * math.sqrt(nf) * normal()
        old = self.fb_d[1]
        self.fb_d = [old, fb_d]
        ld_next = div + self.ld_delay

        # detector, clocked by each ref_d edge before the next ld
        dt = math.nan
        if self.ref_hz is not None:
            ref_line = self.line("r", trim_r)[nr]
            ref_start, ref_first, ref_hz, modulation = self.ref_start, self.ref_first, self.ref_hz, self.modulation
            offset, width, saff_sigma = self.offset, self.width, self.saff_sigma
            consumed = 0
            while True:
                ref_d = reference_time(self.ref_next - ref_first, ref_hz, ref_start)
                if modulation is not None:
                    ref_d += modulation(self.ref_next)
                ref_d += ref_line
                if line_sigma:
                    ref_d += line_sigma * math.sqrt(nr) * normal()
                if ref_d >= ld_next:
                    break
                self.ref_next += 1
                consumed += 1
                noise = saff_sigma * normal() if saff_sigma else 0.0
                dt = fb_d - ref_d

                # early while some fb_d pulse is high at the threshold, that is, began before it
                self.early = (old - ref_d + noise < offset <= old - ref_d + width + noise
                              or fb_d - ref_d + noise < offset <= fb_d - ref_d + width + noise)

            # slips both ways: a divider cycle without a reference edge, or with more than one
            if consumed == 0:
                self.missed += 1
            self.extra += max(0, consumed - 1)
        self.ld_next = ld_next
        return {"early": bool(self.early), "dt_s": float(dt), "dco_cycles": modulus, "time_s": float(div),
                "ld_s": float(ld_next)}


# ---------------------------------------------------------------- DCO noise
class DcoNoise:
    """DCO time error added each cycle, synthesised by source from the fitted L(f)."""

    BLOCK = 1 << 14

    def __init__(self, fits, rng, sources=None):
        self.rng = rng
        self.f_ref = float(fits["f_ref_hz"])
        names = list(fits["dco_noise"]["sources"]) if sources is None else list(sources)
        self.psd = {name: model_noise.time_psd(fits, name) for name in names}
        self.buffer = np.zeros(0)
        self.index = 0

    def block(self):
        total = np.zeros(self.BLOCK)
        for psd in self.psd.values():
            total += model_noise.synthesise_increments(psd, self.f_ref, self.BLOCK, self.rng)
        return total

    def step(self):
        if self.index >= self.buffer.size:
            self.buffer = self.block()
            self.index = 0
        self.index += 1
        return float(self.buffer[self.index - 1])


# ---------------------------------------------------------------- loop entry points
# The loop runs in boxtick.model_figures. Its two entry points are looked up there on first use,
# so that a bench that imports this module alone still finds them, while this module imports no
# other model file at load.
def __getattr__(name):
    if name in ("figures", "step_response"):
        import importlib
        return getattr(importlib.import_module("boxtick.model_figures"), name)
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
