# ----------------------------------------------------------------------------
# model_figures.py  loop figures and step response from the fits
# ----------------------------------------------------------------------------
import math
import sys
from functools import lru_cache

import numpy as np
from scipy import optimize

from boxtick import model as m
from boxtick import model_noise as noise
from boxtick.model_logic import KpRegulator, Logic, cold_start

# Proportional step of TRACK in ppm of frequency (beta_P), the same at every corner.
BETA_P_PPM = 50.0

# ---------------------------------------------------------------- channels
# Fractions swept on the fitted integer ratio and at both ends of the range; near-integer
# fractions are included because their residue moves slowly through the codes.
FRACTIONS       = (64, 6554, 21845, 32768, 58982, 65472)
EDGE_CHANNELS   = ((12, 64), (12, 32768), (17, 32768), (17, 65472))
LOCK_CHANNELS   = ((12, 0), (16, 19661), (18, 0))
LOCK_FRACTIONS  = (64, 65472)
DAC_GAINS       = (0.8, 1.0, 1.2)
LOCK_SEEDS      = 8             # seeds a channel and gain, because single windows set the tail

SETTLE_CYCLES   = 1024
RECORD_CYCLES   = 8192
RESIDUE_CYCLES  = 1 << 16
TRANSFER_CYCLES = 1 << 15
JITTER_CYCLES   = 1 << 17
TRANSFER_HZ     = np.array([0.35e6, 0.5e6, 0.7e6, 1.0e6])
TRANSFER_SHARE  = 0.5           # modulation over sigma_t: small beside it, large beside the in-bin noise
CONVERGE_CYCLES = 64 * m.REG_WINDOW
SIGMA_WINDOWS   = 16            # the regulator's last windows that give sigma_t
REGULATED       = ((0, 0), (15, 59000), (15, 64), (12, 32768))
LINE_ELEMENTS   = {"f": m.FB_TAPS - 1, "r": m.REF_TAPS - 1}


class Channel:
    """A channel's operating point: band, lock word, calibrated trims, DCO gain and K_P."""

    def __init__(self, fits, nint, nfrac, beta_ppm, tuning=None):
        self.fits = fits
        self.nint, self.nfrac = int(nint), int(nfrac)
        self.f_ref = float(fits["f_ref_hz"])
        self.target = (self.nint + self.nfrac / m.FRACTION) * self.f_ref
        self.tuning = tuning or m.Tuning(fits)
        own = self.nint == fits["nint"] and self.nfrac == fits["nfrac"]

        # the DSM's one-LSB dither adds half an LSB to the mean fraction
        locked = (self.nint + (self.nfrac + 0.5) / m.FRACTION) * self.f_ref
        self.band = int(fits["band"]) if own else self.tuning.choose_band(self.target)
        self.word = self.tuning.word(self.band, locked)
        self.period = 1 / self.target

        curve = m.line_curves(fits)
        if own:
            self.trim_f, self.trim_r = int(fits["trim_f"]), int(fits["trim_r"])
        else:
            self.trim_f, self.trim_r = m.channel_trims(curve, self.period)
        self.tau = {"f": curve["f"][self.trim_f], "r": curve["r"][self.trim_r]}
        self.ppm_code = self.tuning.slope_ppm(self.band, int(self.word) >> m.DITHER_BITS)
        self.local_ppm = self.tuning.slope_ppm(self.band, int(self.word) >> m.DITHER_BITS, 8)
        # K_P follows the gain that the FLL measures, over +-128 codes about code 512.
        self.gain_ppm = self.tuning.slope_ppm(self.band, 512)
        self.kp16 = m.kp_from_gain(beta_ppm, self.gain_ppm)
        self.name = f"{self.nint}+{self.nfrac}/65536"


# ---------------------------------------------------------------- time-domain runs
def run_loop(fits, channel, cycles, seed=1, noise_on=True, preset_s=0.0, gear="track", kp16=None,
             shifting=False, lms=False, modulation=None, regulate=False):
    """Closed loop from lock with a preset phase error: dt, codes, words and div times for each cycle.

    With regulate the K_P regulator runs from kp16 (the channel's FLL K_P by default) within the
    bounds of the channel's FLL K_P. slips counts the reference edges missed or doubled against
    divider cycles after the first.
    """
    plant = m.Plant(fits, seed=seed, noise=noise_on, codes=(channel.band, int(channel.word) >> m.DITHER_BITS))
    word = int(math.floor(channel.word + 0.5))
    kp16 = channel.kp16 if kp16 is None else int(kp16)
    logic = Logic(plant, channel.nint, channel.nfrac, word, kp16, channel.band,
                  trims=(channel.trim_r, channel.trim_f), gear=gear, shifting=shifting, lms=lms, regulate=regulate)
    if regulate:
        logic.regulator = KpRegulator(channel.kp16, kp16)
    # First cycle: the word is held at its preset and the reference is placed against the fb_d
    # edge. The decision before it is taken to have the preset's sign, as in lock before a step.
    logic.early = m.saff(preset_s, plant.offset)
    logic.hold = True
    logic.forced_word = word
    logic.step()
    logic.hold = False
    logic.early = plant.place_reference(preset_s, logic.selects[1], channel.trim_r)
    plant.modulation = modulation
    slips = plant.slips
    dt, codes, words, times, counts = [preset_s], [logic.code], [logic.word], [logic.last["time_s"]], [0]
    for _ in range(cycles - 1):
        result = logic.step()
        dt.append(result["dt_s"])
        codes.append(logic.code)
        words.append(logic.word)
        times.append(result["time_s"])
        counts.append(result["dco_cycles"])
    return {"dt": np.array(dt), "code": np.array(codes), "word": np.array(words), "time": np.array(times),
            "edges": np.cumsum(counts), "logic": logic, "slips": plant.slips - slips}


def converge(fits, channel, seed=1, cycles=CONVERGE_CYCLES):
    """The regulator from the FLL's K_P: its K_P at the end, sigma_t from its last windows, and slips.

    A window's count has the mean REG_WINDOW/2 x K_bb K_P c, with c the feedback edge's move in a
    cycle for one word LSB, so it gives K_bb and sigma_t = sqrt(2/pi)/K_bb. A count that is not
    positive leaves sigma_t infinite, and the channel gives no figure.
    """
    run = run_loop(fits, channel, cycles, seed, regulate=True)
    regulator = run["logic"].regulator
    last = regulator.windows[-SIGMA_WINDOWS:]
    if len(last) < SIGMA_WINDOWS:
        raise RuntimeError(f"channel {channel.name}: {len(last)} regulator windows in {cycles} cycles")
    step_s = channel.local_ppm / (1 << m.DITHER_BITS) * 1e-6 / channel.f_ref
    gains = [2 * total / m.REG_WINDOW / (kp16 / 16 * step_s) for total, _, kp16 in last]
    k_bb = float(np.mean(gains))
    sigma_t = math.sqrt(2 / math.pi) / k_bb if k_bb > 0 else math.inf
    return {"kp16": regulator.kp16, "sigma_t": sigma_t, "slips": run["slips"],
            "kp_windows": [kp16 for _, _, kp16 in regulator.windows]}


def measured_transfer(fits, channel, frequencies, amplitude_s, cycles=TRANSFER_CYCLES, seed=1, kp16=None):
    """|H| at each frequency from a sinusoidal time modulation of the reference, every noise source
    and the regulator on from kp16, and the slips of those runs.

    The output's time error is read at each div edge against the ideal edge of the channel, and
    its component at the modulation frequency is taken by correlation over whole periods.
    """
    gains, slips = [], 0
    for frequency in frequencies:
        periods = max(1, round(frequency * cycles / channel.f_ref))
        omega = 2 * math.pi * periods / cycles

        def modulation(index, omega=omega):
            return amplitude_s * math.sin(omega * index)

        run = run_loop(fits, channel, SETTLE_CYCLES + cycles, seed, modulation=modulation, kp16=kp16,
                       regulate=True)
        slips += run["slips"]
        error = run["time"] - run["edges"] / channel.target
        error = error[SETTLE_CYCLES:] - np.mean(error[SETTLE_CYCLES:])
        phase = np.exp(-1j * omega * np.arange(cycles))
        gains.append(2 * abs(np.sum(error * phase)) / cycles / amplitude_s)
    return np.array(gains), slips


def step_response(fits, preset_s, cycles, gear, kp_lsb, seed=1):
    """fb_d - ref_d at each reference cycle from a preset phase error, in a fixed gear, without noise.

    The loop starts on the fitted channel at the preset fine word, band and trims, and the
    decision held before the first edge is taken to have the preset's sign.
    """
    m.check_fits(fits, noise=False)
    if gear not in m.GEARS:
        raise ValueError(f"gear is one of {m.GEARS}, not {gear!r}")
    if not (cycles >= 1 and kp_lsb > 0 and math.isfinite(preset_s)):
        raise ValueError("step_response needs a cycle, a positive K_P and a finite preset")
    channel = Channel(fits, fits["nint"], fits["nfrac"], BETA_P_PPM)
    channel.word = float(fits["preset_fine15"])
    run = run_loop(fits, channel, int(cycles), seed, noise_on=False, preset_s=float(preset_s), gear=gear,
                   kp16=int(kp_lsb))
    return run["dt"]


# ---------------------------------------------------------------- residue
@lru_cache(maxsize=1)
def dither_bits(count):
    bits, state = np.empty(count, dtype=np.int64), m.LFSR_SEED
    for index in range(count):
        bits[index] = state & 1
        state = m.lfsr_next(state)
    return bits


def cancellation_error(fits, channel, count=RESIDUE_CYCLES):
    """Time error left at the detector by the lines for each edge: added delay less e T_v."""
    increments = channel.nfrac + dither_bits(count)
    accumulator = np.concatenate(([0], np.cumsum(increments)[:-1])) % m.FRACTION
    code = (accumulator + 256) >> 9
    q, r = code >> 3, code & 7
    taps_f = np.asarray(fits["tap_f_s"], float)
    taps_r = np.asarray(fits["tap_r_s"], float)
    curve = m.line_curves(fits)
    scale_f = channel.tau["f"] / curve["f"][int(fits["trim_f"])]
    scale_r = channel.tau["r"] / curve["r"][int(fits["trim_r"])]
    added = (taps_f[q + r] - taps_f[0]) * scale_f - (taps_r[r] - taps_r[0]) * scale_r
    return added - accumulator / m.FRACTION * channel.period


# ---------------------------------------------------------------- one channel
def analyse(fits, channel, seed):
    """The regulator's K_P and sigma_t, then the linearised loop's bandwidth, jitter and spur.

    slips counts the reference edges missed or doubled in every run of the channel. A channel
    that slipped gives no figure, and its other entries are not to be used.
    """
    f_ref = channel.f_ref
    regulated = converge(fits, channel, seed)
    kp16 = regulated["kp16"]
    slips = regulated["slips"]
    if slips:
        return {"slips": slips, "kp16": kp16, "kp16_start": channel.kp16, "name": channel.name}
    if not math.isfinite(regulated["sigma_t"]):
        raise RuntimeError(f"channel {channel.name}: the decisions do not follow the regulator's probe")
    run = run_loop(fits, channel, SETTLE_CYCLES + RECORD_CYCLES, seed, kp16=kp16, regulate=True)
    dt = run["dt"][SETTLE_CYCLES:]
    slips += run["slips"]
    sigma_rms = math.sqrt(np.nanvar(dt) + float(fits["saff_sigma_s"]) ** 2)

    # The bang-bang detector is linearised as K_bb = sqrt(2/pi)/sigma_t. K_bb is fitted to the jitter
    # transfer measured in the time domain by sinusoidal modulation of the reference, every noise
    # source on, and sigma_t is read back from it. The rms of the time error is not used, because
    # slow excursions of the flicker-driven DCO swell it without setting the small-signal gain. The
    # modulation is a share of the sigma_t that the regulator measured on the channel.
    share = 1 - (float(fits["div_delay_s"]) + float(fits["ld_delay_s"]) + float(fits["fine_settle_s"])) * f_ref
    multiple, ratio = m.GEAR_STEPS["track"]
    p_word = multiple * kp16 / 16
    i_word = p_word * ratio
    loop = {"f_ref": f_ref, "k_bb": 0.0, "p_word": p_word, "i_word": i_word,
            "ppm_per_word": channel.local_ppm / (1 << m.DITHER_BITS), "share": share}
    amplitude = TRANSFER_SHARE * regulated["sigma_t"]
    measured, transfer_slips = measured_transfer(fits, channel, TRANSFER_HZ, amplitude, seed=seed, kp16=kp16)
    slips += transfer_slips
    if slips:
        return {"slips": slips, "kp16": kp16, "kp16_start": channel.kp16, "name": channel.name}
    loop["k_bb"] = fit_detector_gain(loop, TRANSFER_HZ, measured)
    sigma_t = math.sqrt(2 / math.pi) / loop["k_bb"]
    grid = noise.GRID
    transfer, error = noise.transfers(grid, **loop)
    corner, peaking = noise.bandwidth(grid, transfer)
    passed, rejected = np.abs(transfer) ** 2, np.abs(error) ** 2

    # jitter by source
    jitter = {}
    for name in fits["dco_noise"]["sources"]:
        jitter[f"dco_{name}"] = noise.integrate(grid, noise.time_psd(fits, name)(grid) * rejected)
    jitter["dco"] = math.sqrt(sum(value ** 2 for key, value in jitter.items()))
    bang_bang = sigma_t * math.sqrt(math.pi / 2 - 1)
    jitter["bang_bang"] = noise.integrate(grid, noise.white_psd(bang_bang, f_ref) * passed)
    jitter["detector"] = noise.integrate(grid, noise.white_psd(float(fits["saff_sigma_s"]), f_ref) * passed)
    residue = cancellation_error(fits, channel)
    frequency, density = noise.series_psd(residue, f_ref)
    jitter["residue"] = noise.integrate(grid, noise.on_grid(frequency, density) * passed)
    drift = -np.cumsum(run["code"] - run["word"] / (1 << m.DITHER_BITS)) * channel.ppm_code * 1e-6 / f_ref
    drift = drift[SETTLE_CYCLES:]
    frequency, density = noise.series_psd(drift, f_ref)
    jitter["dither"] = noise.integrate(grid, noise.on_grid(frequency, density) * rejected)
    jitter["lines"] = math.sqrt(sum(noise.lines_jitter(corner, f_ref, LINE_ELEMENTS[line], float(fits["line_jitter_s"]))
                                    ** 2 for line in ("f", "r")))

    # the probe, a phase doublet of one proportional step at the DCO
    step_s = p_word * loop["ppm_per_word"] * 1e-6 / f_ref
    probe = step_s * math.sqrt(share ** 2 + (1 - share) ** 2)
    jitter["probe"] = noise.integrate(grid, noise.white_psd(probe, f_ref) * rejected)
    total = math.sqrt(sum(jitter[key] ** 2
                          for key in ("dco", "bang_bang", "detector", "residue", "dither", "lines", "probe")))

    # largest spectral line of the residue and the fine dither after the loop, 10 kHz up
    worst = -math.inf
    for series, shape in ((residue, "passed"), (drift, "rejected")):
        frequency, amplitude = noise.tones(series, f_ref)
        inside = (frequency >= noise.BAND_LOW) & (frequency <= noise.BAND_HIGH)
        response, reject = noise.transfers(frequency[inside], **loop)
        gain = np.abs(response if shape == "passed" else reject)
        worst = max(worst, noise.spur_dbc(float(np.max(amplitude[inside] * gain)), channel.target))
    return {"sigma_t": sigma_t, "sigma_rms": sigma_rms, "sigma_probe": regulated["sigma_t"], "bw": corner,
            "peaking": peaking, "jitter": total, "sources": jitter, "spur": worst, "kp16": kp16,
            "kp16_start": channel.kp16, "kp_windows": regulated["kp_windows"], "ppm_code": channel.ppm_code,
            "measured_db": 20 * np.log10(measured), "slips": 0, "name": channel.name}


def output_jitter(fits, channel, seed, kp16=None, cycles=JITTER_CYCLES):
    """Jitter of the DCO's edges from 10 kHz to 25 MHz in the time-domain loop, every source and the
    regulator on at once, and the run's slips."""
    run = run_loop(fits, channel, SETTLE_CYCLES + cycles, seed, kp16=kp16, regulate=True)
    error = run["time"][SETTLE_CYCLES:] - run["edges"][SETTLE_CYCLES:] / channel.target
    index = np.arange(error.size)
    error = error - np.polyval(np.polyfit(index, error, 1), index)
    frequency, density = noise.series_psd(error, channel.f_ref)
    return noise.integrate(frequency, density), run["slips"]


def fit_detector_gain(loop, frequencies, measured):
    """K_bb whose linear jitter transfer comes nearest the measured |H| in dB (least squares)."""
    measured = np.asarray(measured, float)
    if measured.size == 0 or not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise ValueError(f"the measured jitter transfer {measured} is not a set of positive gains")
    target = 20 * np.log10(measured)

    def misfit(log_gain):
        transfer, _ = noise.transfers(frequencies, **(loop | {"k_bb": math.exp(log_gain)}))
        return float(np.sum((20 * np.log10(np.abs(transfer)) - target) ** 2))

    low, high = math.log(1e8), math.log(1e13)
    candidates = np.linspace(low, high, 201)
    best = candidates[int(np.argmin([misfit(value) for value in candidates]))]
    step = candidates[1] - candidates[0]
    result = optimize.minimize_scalar(misfit, bounds=(best - step, best + step), method="bounded")
    return math.exp(result.x)


# ---------------------------------------------------------------- figures
def worst_channel(results, key="jitter"):
    """Index of the result with the largest value of key, the first of equals."""
    values = [result[key] for result in results]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"no finite {key} to pick the worst channel from")
    return int(np.argmax(values))


def worst_start(starts):
    """The (channel, DAC gain, result) of the slowest cold start, the first of equals; inf is the slowest."""
    if not starts or any(math.isnan(start["lock_us"]) for _, _, start in starts):
        raise ValueError("no cold start, or one whose lock time is not a number")
    return max(starts, key=lambda entry: entry[2]["lock_us"])


def channels(fits, beta_ppm):
    tuning = m.Tuning(fits)
    nint, nfrac = int(fits["nint"]), int(fits["nfrac"])
    integer = min(max(int(round(nint + nfrac / m.FRACTION)), 12), 18)
    fractional = [(nint, nfrac)] + [(nint, value) for value in FRACTIONS if value != nfrac]
    fractional += [pair for pair in EDGE_CHANNELS if pair[0] != nint]
    return (Channel(fits, integer, 0, beta_ppm, tuning),
            [Channel(fits, a, b, beta_ppm, tuning) for a, b in fractional])


def figures(fits, seed=1, beta_ppm=BETA_P_PPM):
    """The model's rows for one corner: bandwidth, peaking, jitter by source, spur and cold start.

    Every run counts its slips. A slip voids the rows that the run feeds: the row's figure is left
    out, which fails it, and the run is named on stderr.
    """
    m.check_fits(fits)
    integer, fractional = channels(fits, beta_ppm)
    on_integer = analyse(fits, integer, seed)
    results = [analyse(fits, channel, seed) for channel in fractional]
    every = results + [on_integer]
    rows, void = {}, {}
    slipped = [result["name"] for result in every if result["slips"]]
    if slipped:
        for name in ("bw_mhz", "peaking_db", "jitter_ps", "jitter_linear_ps", "spur_dbc"):
            void[name] = slipped
        clean = [result for result in results if not result["slips"]]
    else:
        clean = results

    # The linear loop gives the jitter by source. Slow excursions that the bang-bang loop follows
    # only at its slew rate add to it, so the figure itself comes from the time-domain loop.
    if clean and not on_integer["slips"]:
        worst = results.index(clean[worst_channel(clean)])
        on_worst = results[worst]
        jitter, worst_slips = output_jitter(fits, fractional[worst], seed, on_worst["kp16"])
        jitter_integer, integer_slips = output_jitter(fits, integer, seed, on_integer["kp16"])
        if worst_slips:
            void.setdefault("jitter_ps", []).append(f"{fractional[worst].name} jitter run")
            slipped.append(f"{fractional[worst].name} jitter run")
        if integer_slips:
            void["jitter_integer_ps"] = [f"{integer.name} jitter run"]
            slipped.append(f"{integer.name} jitter run")
        rows.update({
            "bw_mhz":            [on_integer["bw"] / 1e6, on_worst["bw"] / 1e6],
            "peaking_db":        [on_integer["peaking"], on_worst["peaking"]],
            "jitter_ps":         jitter * 1e12,
            "jitter_linear_ps":  on_worst["jitter"] * 1e12,
            "spur_dbc":          max(result["spur"] for result in every if not result["slips"]),
            "kp_lsb16":          [on_integer["kp16"], on_worst["kp16"]],
            "kp_start_lsb16":    [on_integer["kp16_start"], on_worst["kp16_start"]],
            "sigma_t_ps":        [on_integer["sigma_t"] * 1e12, on_worst["sigma_t"] * 1e12],
            "sigma_probe_ps":    [on_integer["sigma_probe"] * 1e12, on_worst["sigma_probe"] * 1e12],
            "sigma_rms_ps":      [on_integer["sigma_rms"] * 1e12, on_worst["sigma_rms"] * 1e12],
            "worst_nint":        fractional[worst].nint,
            "worst_nfrac":       fractional[worst].nfrac,
            "jitter_integer_ps": jitter_integer * 1e12,
            "bw_sweep_mhz":      [min(r["bw"] for r in every if not r["slips"]) / 1e6,
                                  max(r["bw"] for r in every if not r["slips"]) / 1e6],
        })
        for name, value in on_worst["sources"].items():
            rows[f"jitter_{name}_ps"] = value * 1e12
    else:
        for name in ("bw_mhz", "peaking_db", "jitter_ps", "jitter_linear_ps", "spur_dbc"):
            void[name] = slipped

    # bandwidths of the four channels that the regulator must hold together
    named = {(integer.nint, 0) if pair == (0, 0) else pair: None for pair in REGULATED}
    for channel, result in zip(fractional + [integer], every):
        if (channel.nint, channel.nfrac) in named and not result["slips"]:
            named[(channel.nint, channel.nfrac)] = result["bw"]
    if all(value is not None for value in named.values()):
        rows["bw_regulated_mhz"] = [value / 1e6 for value in named.values()]
        rows["bw_spread_pct"] = (max(named.values()) / min(named.values()) - 1) * 100

    # cold start with the trims preset by channel, DAC gain 20 % off both ways
    nint, nfrac = int(fits["nint"]), int(fits["nfrac"])
    near = [(min(nint, 17), value) for value in LOCK_FRACTIONS]
    starts, everything = {}, []
    for pair in dict.fromkeys(LOCK_CHANNELS + ((nint, nfrac),) + tuple(near)):
        starts[pair] = []
        for gain in DAC_GAINS:
            for run in range(LOCK_SEEDS):
                start = cold_start(fits, pair[0], pair[1], beta_ppm, seed + run, gain)
                starts[pair].append(start)
                everything.append((pair, gain, start))
    start_slips = [f"cold start {a}+{b} gain {gain}" for (a, b), gain, start in everything if start["slips"]]
    if start_slips:
        void["lock_us"] = start_slips
    slowest = worst_start(everything)
    wraps = [start["wrap_ppm"] for pair in near for start in starts[pair]]
    wrap_worst = max(wraps, key=lambda values: max(values, default=-math.inf))
    rows.update({
        "lock_us":              slowest[2]["lock_us"],
        "lock_worst_nint":      slowest[0][0],
        "lock_worst_nfrac":     slowest[0][1],
        "lock_worst_dac_gain":  slowest[1],
        "lock_median_us":       float(np.median([start["lock_us"] for _, _, start in everything])),
        "lock_p90_us":          float(np.percentile([start["lock_us"] for _, _, start in everything], 90)),
        "lock_runs":            len(everything),
        "lock_fitted_us":       max(start["lock_us"] for start in starts[(nint, nfrac)]),
        "lock_near_integer_us": max(start["lock_us"] for pair in near for start in starts[pair]),
        "lock_sweep_us":        max(start["lock_us"] for pair in LOCK_CHANNELS for start in starts[pair]),
        "lock_flag_us":         max(start["flag_us"] for _, _, start in everything),
        "acq_us":               slowest[2]["acq_us"],
        "track_us":             max(start["track_us"] for _, _, start in everything),
        "wrap_error_ppm":       wrap_worst if wrap_worst else [math.nan],
        "longest_run_locked":   max(start["longest_run"] for _, _, start in everything),
        "beta_p_ppm":           beta_ppm,
        "fll_gain_ppm":         [min(start["gain_ppm"] for _, _, start in everything),
                                 max(start["gain_ppm"] for _, _, start in everything)],
        "slip_runs":            len(slipped) + len(start_slips),
    })
    for name, runs in void.items():
        rows.pop(name, None)
        print(f"model: {name} void, slips in {', '.join(runs)}", file=sys.stderr)
    return rows
