# ----------------------------------------------------------------------------
# model_figures.py  loop figures and step response from the fits
# ----------------------------------------------------------------------------
import math
import sys
import time
from functools import lru_cache

import numpy as np
from scipy import optimize

from boxtick import model as m
from boxtick import model_noise as noise
from boxtick.model_logic import FRAC, INTEG_MAX, KpRegulator, Logic, cold_start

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


# ---------------------------------------------------------------- TRACK runs
@lru_cache(maxsize=1)
def probe_sequence():
    """The probe LFSR's states over its period from its seed, as (probe, bit 3, bit 4) lists."""
    states = [m.PROBE_SEED]
    for _ in range((1 << m.PROBE_BITS) - 2):
        states.append(m.probe_lfsr_next(states[-1]))
    states = np.array(states)
    probes = (states & 1) - ((states >> 1) & 1)
    return probes.tolist(), ((states >> 3) & 1).tolist(), ((states >> 4) & 1).tolist()


@lru_cache(maxsize=1)
def dither_sequence():
    """The modulator's dither LFSR over its period from its seed: (states, index of each state)."""
    states = [m.LFSR_SEED]
    for _ in range((1 << 16) - 2):
        states.append(m.lfsr_next(states[-1]))
    return np.array(states), {state: index for index, state in enumerate(states)}


class TrackRun:
    """The regulated loop in TRACK from lock, run and continued in pieces.

    The first cycle is run_loop's held start through Plant and Logic. From then on the cycles of
    Plant.cycle and Logic.step (TRACK, the regulator on, no gear shift, no LMS) are repeated in
    one loop with the same arithmetic, and the modulator's selects and carries, which no decision
    moves, are tabled ahead in numpy. A change to Plant.cycle, Logic.step, LoopFilter or
    KpRegulator must be made here too, and test_track_run_repeats_the_reference_loop_exactly fails
    until it is. A run stops at its first slip (slipped_at, the cycle's index), because a slip
    voids its rows.
    """

    def __init__(self, fits, channel, seed=1, kp16=None):
        plant = m.Plant(fits, seed=seed, codes=(channel.band, int(channel.word) >> m.DITHER_BITS))
        word = int(math.floor(channel.word + 0.5))
        kp16 = channel.kp16 if kp16 is None else int(kp16)
        logic = Logic(plant, channel.nint, channel.nfrac, word, kp16, channel.band,
                      trims=(channel.trim_r, channel.trim_f), gear="track", shifting=False, lms=False,
                      regulate=True)
        logic.regulator = KpRegulator(channel.kp16, kp16)
        logic.early = m.saff(0.0, plant.offset)
        logic.hold = True
        logic.forced_word = word
        logic.step()
        logic.hold = False
        logic.early = plant.place_reference(0.0, logic.selects[1], channel.trim_r)
        self.plant, self.logic, self.channel = plant, logic, channel
        self.cycles = 1
        self.slipped_at = None
        self.modulation = None
        self.edge_base = plant.edge_count
        self.record = {"dt": [0.0], "code": [logic.code], "word": [logic.word],
                       "time": [logic.last["time_s"]], "edges": [0]}

        # the filter's and regulator's registers
        regulator = logic.regulator
        self.integ = logic.filter.integ
        self.kp16, self.kp_pipe, self.probe_pipe = regulator.kp16, list(logic.kp_pipe), logic.probe_pipe
        self.low, self.high = regulator.bounds()
        self.reg_calls = 0
        self.reg_total = self.reg_early = self.reg_count = 0
        self.windows = regulator.windows
        self.decision, self.early, self.dither = logic.decision, logic.early, logic.dither
        self.accumulator, self.lfsr = logic.accumulator, logic.lfsr

        # plant
        tuning = plant.tuning
        self.rates = [tuning.hz(channel.band, code) * plant.bias(0.0) for code in range(m.FINE_MAX + 1)]
        tau_f = plant.curve["f"][channel.trim_f]
        tau_r = plant.curve["r"][channel.trim_r]
        self.line_f = [m.line_delay(plant.taps["f"], plant.taps_tau["f"], tau_f, n) for n in range(m.FB_TAPS)]
        self.line_r = [m.line_delay(plant.taps["r"], plant.taps_tau["r"], tau_r, n) for n in range(m.REF_TAPS)]
        self.state = [plant.starts[-1], plant.phases[-1], plant.rates[-1], plant.edge_time, plant.edge_count,
                      plant.modulus, plant.fb_d[0], plant.fb_d[1], plant.ref_next]
        noise = plant.dco_noise
        self.noise, self.noise_index = noise.buffer.tolist(), noise.index

    @property
    def slips(self):
        return 0 if self.slipped_at is None else 1

    def stopped(self, name):
        return f"{self.channel.name} {name} (stopped at its first slip, cycle {self.slipped_at})"

    def selects(self, cycles):
        """(nf, nr, modulus offset) of the next cycles, from the modulator's accumulator and LFSR."""
        states, where = dither_sequence()
        position = where[self.lfsr] + np.arange(cycles + 1)
        bits = states[position % states.size] & 1
        total = self.accumulator + np.concatenate(([0], np.cumsum(self.channel.nfrac + bits[:-1])))
        residue = total & (m.FRACTION - 1)
        carries = np.diff(total >> m.FRACTION_BITS)
        code = (residue[:-1] + 256) >> 9
        self.accumulator = int(residue[-1])
        self.lfsr = int(states[position[-1] % states.size])
        moduli = self.channel.nint - m.MMD_BASE + carries
        return ((code >> 3) + (code & 7)).tolist(), (code & 7).tolist(), moduli.tolist()

    def advance(self, cycles, record=True):
        """Run cycles more ld edges, or fewer where one slips. Records each cycle only with record."""
        if self.slipped_at is not None:
            return
        plant, channel = self.plant, self.channel
        nfs, nrs, mods = self.selects(cycles)
        probes, bits3, bits4 = probe_sequence()
        period = len(probes)
        multiple, ratio = m.GEAR_STEPS["track"]
        half, word_max = 1 << (FRAC - 1), m.WORD_MAX
        window_end, target, shift = m.REG_WINDOW - 1, m.REG_TARGET, m.REG_SHIFT
        balance_low, balance_high = m.REG_BALANCE
        rates, line_f, line_r = self.rates, self.line_f, self.line_r
        delay, settle = plant.delay, plant.settle
        div_delay, ld_delay, width, offset = plant.div_delay, plant.ld_delay, plant.width, plant.offset
        saff_sigma, line_sigma = plant.saff_sigma, plant.line_sigma
        ref_start, ref_first, ref_hz = plant.ref_start, plant.ref_first, plant.ref_hz
        modulation = self.modulation
        noise, noise_index, noise_size = self.noise, self.noise_index, len(self.noise)
        normal = plant.normal
        sqrt = math.sqrt
        integ, kp16, kp_pipe, probe_pipe = self.integ, self.kp16, self.kp_pipe, self.probe_pipe
        calls, total, early_count, count = self.reg_calls, self.reg_total, self.reg_early, self.reg_count
        windows = self.windows
        decision, early, dither = self.decision, self.early, self.dither
        start, phase_start, rate_last, edge_time, edge_count, latched, fb_old, fb_d, ref_next = self.state
        record = self.record if record else None
        if record is not None:
            dts, codes, words, times, edges = (record[key] for key in ("dt", "code", "word", "time", "edges"))
        edge_base = self.edge_base
        done = 0
        for index in range(cycles):
            # filter in integral units, with K_P and the probe through their registers
            unit = kp_pipe[0] << 7
            p_step = unit * multiple
            i_step = int(p_step * ratio)
            if decision:
                value = integ - p_step + 2 * probe_pipe * unit
                integ = max(integ - i_step, 0)
            else:
                value = integ + p_step + 2 * probe_pipe * unit
                integ = min(integ + i_step, INTEG_MAX)
            word = min(max((value + half) >> FRAC, 0), word_max)

            # regulator
            if calls:
                place = calls % period
                probe_pipe = probes[place]
                old, older = bits3[place], bits4[place]
                total += 0 if old != older else (1 if int(decision) == old else -1)
                early_count += int(decision)
                if count == window_end:
                    windows.append((total, early_count, kp16))
                    if balance_low <= early_count <= balance_high and total != target:
                        step = max(kp16 >> shift, 1)
                        kp16 = min(max(kp16 - step if total > target else kp16 + step, self.low), self.high)
                    total, early_count, count = 0, 0, 0
                else:
                    count += 1
            else:
                probe_pipe = 0
            calls += 1
            kp_pipe = kp_pipe[1:] + [kp16]

            # fine dither, then the plant's cycle
            summed = dither + (word & 31)
            code = min((word >> m.DITHER_BITS) + (summed >> m.DITHER_BITS), m.FINE_MAX)
            dither = summed & 31
            decision = early
            modulus = m.MMD_BASE + latched
            latched = mods[index]
            rate = rates[code]
            moved = edge_time + delay + settle
            phase = phase_start + (moved - start) * rate_last
            start, phase_start = moved, phase
            remaining = edge_count + modulus - phase
            duration = remaining / rate
            if noise_index >= noise_size:
                noise, noise_index, noise_size = plant.dco_noise.block().tolist(), 0, plant.dco_noise.BLOCK
            duration += noise[noise_index]
            noise_index += 1
            edge_time = moved + duration
            rate_last = remaining / duration
            edge_count += modulus

            # lines and detector
            nf, nr = nfs[index], nrs[index]
            div = edge_time + div_delay
            fb_new = div + line_f[nf]
            if line_sigma:
                fb_new += line_sigma * sqrt(nf) * normal()
            fb_old, fb_d = fb_d, fb_new
            ld_next = div + ld_delay
            consumed, dt = 0, math.nan
            while True:
                ref_d = ref_start + (ref_next - ref_first) / ref_hz
                if modulation is not None:
                    ref_d += modulation(ref_next)
                ref_d += line_r[nr]
                if line_sigma:
                    ref_d += line_sigma * sqrt(nr) * normal()
                if ref_d >= ld_next:
                    break
                ref_next += 1
                consumed += 1
                jitter = saff_sigma * normal() if saff_sigma else 0.0
                dt = fb_d - ref_d
                early = (fb_old - ref_d + jitter < offset <= fb_old - ref_d + width + jitter
                         or fb_d - ref_d + jitter < offset <= fb_d - ref_d + width + jitter)
            done += 1
            if record is not None:
                dts.append(dt)
                codes.append(code)
                words.append(word)
                times.append(div)
                edges.append(edge_count - edge_base)
            if consumed != 1:
                self.slipped_at = self.cycles + index
                break
        self.cycles += done
        self.integ, self.kp16, self.kp_pipe, self.probe_pipe = integ, kp16, kp_pipe, probe_pipe
        self.reg_calls, self.reg_total, self.reg_early, self.reg_count = calls, total, early_count, count
        self.decision, self.early, self.dither = decision, early, dither
        self.state = [start, phase_start, rate_last, edge_time, edge_count, latched, fb_old, fb_d, ref_next]
        self.noise, self.noise_index = noise, noise_index

    def clear(self):
        """Start a new record with the next cycle."""
        self.record = {key: [] for key in self.record}

    def arrays(self):
        """dt, code, word, time and edges (DCO edges since the run's first edge) of each recorded cycle."""
        return {key: np.array(values) for key, values in self.record.items()}



def converge(fits, channel, seed=1, cycles=CONVERGE_CYCLES):
    """The regulator from the FLL's K_P: its K_P at the end, sigma_t from its last windows, slips, and
    the run, which names a slip.

    A window's count has the mean REG_WINDOW/2 x K_bb K_P c, with c the feedback edge's move in a
    cycle for one word LSB, so it gives K_bb and sigma_t = sqrt(2/pi)/K_bb. A count that is not
    positive leaves sigma_t infinite, and the channel gives no figure.
    """
    run = TrackRun(fits, channel, seed)
    run.advance(cycles - 1, record=False)
    result = {"kp16": run.kp16, "sigma_t": math.inf, "slips": run.slips, "slipped_at": run.slipped_at,
              "kp_windows": [kp16 for _, _, kp16 in run.windows], "run": run}
    if run.slips:
        return result
    last = run.windows[-SIGMA_WINDOWS:]
    if len(last) < SIGMA_WINDOWS:
        raise RuntimeError(f"channel {channel.name}: {len(last)} regulator windows in {cycles} cycles")
    step_s = channel.local_ppm / (1 << m.DITHER_BITS) * 1e-6 / channel.f_ref
    gains = [2 * total / m.REG_WINDOW / (kp16 / 16 * step_s) for total, _, kp16 in last]
    k_bb = float(np.mean(gains))
    result["sigma_t"] = math.sqrt(2 / math.pi) / k_bb if k_bb > 0 else math.inf
    return result


def measured_transfer(fits, channel, frequencies, amplitude_s, cycles=TRANSFER_CYCLES, seed=1, kp16=None):
    """|H| at each frequency from a sinusoidal time modulation of the reference, every noise source
    and the regulator on from kp16, and the run that slipped (None where none did).

    The output's time error is read at each div edge against the ideal edge of the channel, and
    its component at the modulation frequency is taken by correlation over whole periods. The
    tones stop at the first one that slips.
    """
    gains = []
    for frequency in frequencies:
        periods = max(1, round(frequency * cycles / channel.f_ref))
        omega = 2 * math.pi * periods / cycles

        def modulation(index, omega=omega):
            return amplitude_s * math.sin(omega * index)

        tone = TrackRun(fits, channel, seed, kp16)
        tone.modulation = modulation
        tone.advance(SETTLE_CYCLES + cycles - 1)
        if tone.slips:
            return np.array(gains), tone.stopped(f"transfer run at {frequency / 1e6:g} MHz")
        record = tone.arrays()
        error = record["time"] - record["edges"] / channel.target
        error = error[SETTLE_CYCLES:] - np.mean(error[SETTLE_CYCLES:])
        phase = np.exp(-1j * omega * np.arange(cycles))
        gains.append(2 * abs(np.sum(error * phase)) / cycles / amplitude_s)
    return np.array(gains), None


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

    The record run from lock at the regulator's K_P is kept in run, because its first cycles are
    those of the output jitter's run (output_jitter continues it). slips is 1 where a run stopped
    at a slip, and slipped names that run. A channel that slipped gives no figure, and its other
    entries are not to be used.
    """
    f_ref = channel.f_ref
    regulated = converge(fits, channel, seed)
    kp16 = regulated["kp16"]
    void = {"slips": 1, "kp16": kp16, "kp16_start": channel.kp16, "name": channel.name}
    if regulated["slips"]:
        return void | {"slipped": regulated["run"].stopped("converging run")}
    if not math.isfinite(regulated["sigma_t"]):
        raise RuntimeError(f"channel {channel.name}: the decisions do not follow the regulator's probe")
    run = TrackRun(fits, channel, seed, kp16)
    run.advance(SETTLE_CYCLES + RECORD_CYCLES - 1)
    if run.slips:
        return void | {"slipped": run.stopped("record run")}
    record = run.arrays()
    dt = record["dt"][SETTLE_CYCLES:]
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
    measured, slipped = measured_transfer(fits, channel, TRANSFER_HZ, amplitude, seed=seed, kp16=kp16)
    if slipped:
        return void | {"slipped": slipped}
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
    drift = -np.cumsum(record["code"] - record["word"] / (1 << m.DITHER_BITS)) * channel.ppm_code * 1e-6 / f_ref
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
            "measured_db": 20 * np.log10(measured), "slips": 0, "name": channel.name, "run": run}


def output_jitter(run, cycles=JITTER_CYCLES):
    """Jitter of the DCO's edges from 10 kHz to 25 MHz in the time-domain loop, every source and the
    regulator on at once, and the run's slips. The record run is continued to SETTLE_CYCLES and
    cycles more, and the jitter read over those cycles."""
    run.advance(SETTLE_CYCLES + cycles - len(run.record["time"]))
    if run.slips:
        return math.nan, run.slips
    record = run.arrays()
    error = record["time"][SETTLE_CYCLES:] - record["edges"][SETTLE_CYCLES:] / run.channel.target
    index = np.arange(error.size)
    error = error - np.polyval(np.polyfit(index, error, 1), index)
    frequency, density = noise.series_psd(error, run.channel.f_ref)
    return noise.integrate(frequency, density), 0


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


def percentile(values, share):
    """np.percentile, except that a share that reaches a start without lock (inf) reads inf, not NaN."""
    values = np.asarray(values, float)
    if np.all(np.isfinite(values)):
        return float(np.percentile(values, share))
    return float(np.percentile(values, share, method="higher"))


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

    A slip voids the rows that its run feeds: the row's figure is left out, which fails it, and the
    run is named on stderr. A regulated run stops at its first slip, and a cold start counts its
    slips to its end.
    """
    m.check_fits(fits)
    begun = time.process_time()
    integer, fractional = channels(fits, beta_ppm)
    on_integer = analyse(fits, integer, seed)
    results = [analyse(fits, channel, seed) for channel in fractional]
    every = results + [on_integer]
    rows, void = {}, {}
    slipped = [result["slipped"] for result in every if result["slips"]]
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
        jitter, worst_slips = output_jitter(on_worst["run"])
        jitter_integer, integer_slips = output_jitter(on_integer["run"])
        for name, result, slips in (("jitter_ps", on_worst, worst_slips),
                                    ("jitter_integer_ps", on_integer, integer_slips)):
            if slips:
                run = result["run"].stopped("jitter run")
                void.setdefault(name, []).append(run)
                slipped.append(run)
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
    tracked = time.process_time()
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
        "lock_p90_us":          percentile([start["lock_us"] for _, _, start in everything], 90),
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
        "model_track_cpu_minutes": (tracked - begun) / 60,
        "model_cold_cpu_minutes":  (time.process_time() - tracked) / 60,
    })
    # the rows that the same runs void, together, with the first few of those runs
    for runs in dict.fromkeys(tuple(runs) for runs in void.values()):
        names = [name for name, voided in void.items() if tuple(voided) == runs]
        for name in names:
            rows.pop(name, None)
        shown = "; ".join(runs[:4]) + ("; and more" if len(runs) > 4 else "")
        print(f"model: {', '.join(names)} void, slips in {len(runs)} runs: {shown}", file=sys.stderr)
    return rows
