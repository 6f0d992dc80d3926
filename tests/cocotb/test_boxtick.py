# ----------------------------------------------------------------------------
# test_boxtick.py  self-checking cases of boxtick_top around the plant
# ----------------------------------------------------------------------------
import json
import math
import os
import sys
from pathlib import Path

import cocotb

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parents[1]))

import harness as hw  # noqa: E402
import monitor  # noqa: E402
import plant_fits  # noqa: E402
from boxtick import model  # noqa: E402
from boxtick import model_logic  # noqa: E402

RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))
SEED    = int(os.environ.get("LOGIC_SEED", "1"))
F_REF   = plant_fits.F_REF

# Each plant comes from tests/cases/fits_<corner>.json where that file exists, and otherwise from the
# block figures that the landing's dco, divider and dline benches printed (plant_fits.py), which every
# case names in its result.

# channels: integer ends, a fractional channel and a near-integer one
CHANNELS = {"n12": (12, 0), "n16_3": (16, 19661), "n18": (18, 0), "near_integer": (15, 64)}
CORNERS  = ("tt", "ss", "ff")

TRACK_CYCLES   = 1000
MONITOR_COUNTS = 2          # a window in lock against 1,024 x N_total, sampling and residue
LOCK_LIMIT_PPM = 100.0
TIME_LIMIT_S   = 60e-6
LOCK_LIMIT_S   = 120e-6
LOST_LIMIT_S   = 5e-6
REF_OFF_S      = 4e-6
QUIET_CYCLES   = 20000
QUIET_CONDITIONS = (("tt", "n16_3"), ("ss", "near_integer"))

# LMS cases: rest points a number of fine trim steps from the reset trim, and run lengths
LMS_ERROR_F     = 10
LMS_ERROR_R     = -6
LMS_CYCLES      = 100000
CAL_FAIL_ERROR  = 150
CAL_FAIL_PRESET = 0xFD
CAL_FAIL_CYCLES = 150000
HOLD_CYCLES     = 5000
RESTART_AFTER_S = 3e-6

# K_P regulator cases: windows run in TRACK, the noise raised to twice its rms, and a held DCO
REG_WINDOWS      = {"nominal": 6, "doubled": 18}
REG_MEASURED     = 5          # last windows whose probe correlation gives the loop gain
REG_NOISE_DB     = 20 * math.log10(2)
REG_GAIN_SPREAD  = 0.25
REG_KP_RISE      = 1.3
SLIP_HOLD_PPM    = 20000
SLIP_WINDOWS     = 2
SLIP_SETTLE      = 3
SLIP_KP_LIMIT    = 0.1

# monitor cases: the step comes a share of a window after a window end
MONITOR_CHANNELS = ("n12", "n16_3", "n18")
STEP_SIGNS       = {"plus": 1, "minus": -1}
STEP_PHASES      = {"early": 0.25, "late": 0.75}
FLAG_WINDOWS     = 4
QUIET_WINDOWS    = 32


# ================================================================ filter against the model
GEAR_NAMES = {1: "acq16", 2: "mid4", 3: "track"}
PROBES     = {0: 0, 1: 1, 3: -1}


class FilterCheck:
    """The loop filter ld by ld against the model's LoopFilter, from the state run_i loads.

    At each ld's falling edge the filter's registers hold the last edge's result and word_o shows
    the word of the next edge, from the captured decision, the probe register and kp_i. The model
    takes the same decision, probe and K_P; its gear and integral must equal the registers before
    the step, and its word must equal word_o after it. A mismatch restarts the model from the
    registers, so that one fault is counted once.
    """

    def __init__(self):
        self.model = None
        self.cycles = 0
        self.mismatches = 0
        self.first = None

    def __call__(self, bench, kind):
        if kind != "ld":
            return
        loop = bench.dut.u_loop
        unit = loop.u_filter
        gear = int(unit.gear_q.value)
        if not int(unit.run_i.value) or gear not in GEAR_NAMES:
            self.model = None
            return
        integral = int(unit.integ_q.value)
        kp16 = int(unit.kp_i.value)
        if self.model is None:
            if integral & ((1 << model_logic.FRAC) - 1):
                self.miss(bench, f"run begins with integral {integral} off the word grid")
                return
            self.model = model_logic.LoopFilter(integral >> model_logic.FRAC, kp16 / 16, GEAR_NAMES[gear])
        elif self.model.gear != GEAR_NAMES[gear] or self.model.integ != integral:
            self.miss(bench, f"gear {gear} integral {integral} against {self.model.gear} {self.model.integ}")
            return
        self.model.kp = kp16 / 16
        early = int(loop.decision_o.value)
        word = self.model.step(bool(early), PROBES[int(unit.probe_q.value)])
        self.cycles += 1
        if word != int(unit.word_o.value):
            self.miss(bench, f"word {int(unit.word_o.value)} against {word}")

    def miss(self, bench, text):
        self.mismatches += 1
        if self.first is None:
            self.first = f"ld {bench.ld_cycles}: {text}"
        self.model = None


CHECKS = []


def record(name, passed, **figures):
    """Print a case's result and keep it for the bench script, with the filter check of its runs."""
    if CHECKS:
        figures["filter_cycles"] = sum(check.cycles for check in CHECKS)
        figures["filter_mismatches"] = sum(check.mismatches for check in CHECKS)
        first = next((check.first for check in CHECKS if check.first), None)
        if first:
            figures["filter_first_miss"] = first
        passed = passed and figures["filter_mismatches"] == 0
        CHECKS.clear()
    text = " ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                    for key, value in figures.items())
    print(f"case {name}: {'pass' if passed else 'FAIL'} {text}", flush=True)
    with RESULTS.open("a") as handle:
        handle.write(json.dumps({"case": name, "passed": bool(passed), **figures}) + "\n")
    assert passed, f"{name}: {text}"


async def bring_up(dut, corner, nint, nfrac, trim_f=plant_fits.TRIM_RESET, trim_r=plant_fits.TRIM_RESET,
                   trim_set=None, noise_db=0.0):
    """Reset, program the channel (and trim presets), restart; return the harness and the fits' source.

    noise_db raises every source of the plant's DCO noise by that much.
    """
    fits, source = plant_fits.for_case(corner, nint, nfrac, trim_f, trim_r)
    if noise_db:
        noise = fits["dco_noise"]
        noise["sources"] = {name: [level + noise_db for level in levels] for name, levels in noise["sources"].items()}
        noise["total"] = [level + noise_db for level in noise["total"]]
        source += f" with the DCO noise {noise_db:+.1f} dB"
    plant = model.Plant(fits, seed=SEED, codes=(32, 512))
    bench = hw.Harness(dut, plant)
    check = FilterCheck()
    CHECKS.append(check)
    bench.watch.append(check)
    await bench.start()
    await bench.write(hw.NINT, nint)
    await bench.write(hw.NFRAC, nfrac)
    if trim_set is not None:
        await bench.write(hw.TRIM_SET, trim_set)
    await bench.write(hw.CTRL, 0b111)
    return bench, source


class Trace:
    """Per-ld record from TRACK on: time difference at the detector and DCO cycles."""

    def __init__(self):
        self.track_at = None
        self.dt = []
        self.edges = []
        self.times = []
        self.states = {}
        self.entries = {}
        self.fast_wrong = 0

    def __call__(self, bench, kind):
        state = bench.state()
        self.states.setdefault(state, bench.now)
        self.entries.setdefault(state, bench.ref_cycles)
        if kind == "ref" and int(bench.dut.dco_fast_o.value) != (state in ("bias", "band")):
            self.fast_wrong += 1
        if kind != "ld":
            return
        if self.track_at is None and bench.state() == "track":
            self.track_at = bench.now
        if self.track_at is not None:
            self.dt.append(bench.last["dt_s"])
            self.edges.append(bench.last["dco_cycles"])
            self.times.append(bench.last["time_s"])


def state_cycles(trace):
    """Reference cycles from the entry of each start-up state to that of the next."""
    order = [name for name in hw.STATE_NAMES if name in trace.entries]
    return {name: trace.entries[after] - trace.entries[name] for name, after in zip(order, order[1:])}


def frequency_error_ppm(trace, target_hz, cycles=32):
    span = trace.times[-1] - trace.times[-1 - cycles]
    edges = sum(trace.edges[-cycles:])
    return (edges / span / target_hz - 1) * 1e6


# ================================================================ cold start
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, channel=tuple(CHANNELS))
async def cold_start(dut, corner, channel):
    nint, nfrac = CHANNELS[channel]
    target = (nint + nfrac / model.FRACTION) * F_REF
    bench, source = await bring_up(dut, corner, nint, nfrac)
    trace = Trace()
    bench.watch.append(trace)
    await bench.run(until=lambda: trace.track_at is not None, limit_s=TIME_LIMIT_S)
    if trace.track_at is None:
        record(f"cold_start_{corner}_{channel}", False, reason="no TRACK", state=bench.state(),
               fits=source)
        return
    await bench.run(until=lambda: len(trace.dt) >= TRACK_CYCLES, limit_s=TIME_LIMIT_S)

    band = await bench.read(hw.BAND)
    gain_256 = await bench.read(hw.GAIN)
    kp = await bench.read(hw.KP)
    status = await bench.read(hw.STATUS)
    monitor_count = await bench.read(hw.MON_COUNT)
    gain = gain_256 / 256 * 2e6 / ((nint << 16) + nfrac)
    true_gain = bench.plant.tuning.slope_ppm(band, 512)
    clamped = min(max(true_gain, 100.0), 280.0)
    excursion = max(abs(value) for value in trace.dt if not math.isnan(value)) * 1e12
    error = frequency_error_ppm(trace, target)
    monitor_valid = bool(status & 64)
    monitor_error = monitor_count - monitor.expected_count(nint, nfrac)

    # BIAS, BAND, FLL and ALIGN must take exactly the cycles that the model's cold start steps through
    cycles = state_cycles(trace)
    timeline = {name: cycles.get(name) for name in model_logic.startup_cycles()}
    passed = (abs(error) <= LOCK_LIMIT_PPM and abs(gain / clamped - 1) <= 0.046 and not status & 2
              and not status & 8 and monitor_valid and abs(monitor_error) <= MONITOR_COUNTS
              and trace.fast_wrong == 0 and timeline == model_logic.startup_cycles())
    print("state entries (us):", {key: round(value * 1e6, 2) for key, value in trace.states.items()})
    print("state cycles:", cycles, "model:", model_logic.startup_cycles())
    record(f"cold_start_{corner}_{channel}", passed, track_us=trace.track_at * 1e6, band=band,
           gain_ppm=gain, true_gain_ppm=true_gain, kp16=kp, error_ppm=error, excursion_ps=excursion,
           monitor_valid=int(monitor_valid), monitor_error_counts=monitor_error,
           dco_fast_wrong=trace.fast_wrong, lol=(status >> 1) & 1, band_cycles=timeline["band"],
           fll_cycles=timeline["fll"], fits=source)


# ================================================================ calibration
async def track_then(bench, cycles):
    """Run to TRACK, then the given number of ld cycles; False if TRACK never came."""
    reached = await bench.run(until=lambda: bench.state() == "track", limit_s=TIME_LIMIT_S)
    if reached:
        await bench.run(cycles=cycles)
    return reached


def trims(bench):
    return int(bench.dut.trim_r_o.value), int(bench.dut.trim_f_o.value)


@cocotb.test()
async def lms_converges(dut):
    """Both trims start off their rest points in opposite directions and must walk towards them."""
    nint, nfrac = CHANNELS["n16_3"]
    base = plant_fits.TRIM_RESET
    ideal_f, ideal_r = base + LMS_ERROR_F, base + LMS_ERROR_R
    bench, source = await bring_up(dut, "tt", nint, nfrac, trim_f=ideal_f, trim_r=ideal_r)
    moves = {"r": [base], "f": [base]}

    def follow(bench, kind):
        if kind == "ld":
            trim_r, trim_f = trims(bench)
            for line, value in (("r", trim_r), ("f", trim_f)):
                if value != moves[line][-1]:
                    moves[line].append(value)

    bench.watch.append(follow)
    reached = await track_then(bench, 0)
    done = lambda: abs(moves["f"][-1] - ideal_f) <= 1 and abs(moves["r"][-1] - ideal_r) <= 1
    await bench.run(until=done, cycles=LMS_CYCLES)
    status = await bench.read(hw.STATUS)
    wrong_f = sum(1 for a, b in zip(moves["f"], moves["f"][1:]) if (b - a) * LMS_ERROR_F < 0)
    wrong_r = sum(1 for a, b in zip(moves["r"], moves["r"][1:]) if (b - a) * LMS_ERROR_R < 0)
    end_r, end_f = moves["r"][-1], moves["f"][-1]
    passed = (reached and (end_f - base) * LMS_ERROR_F > 0 and (end_r - base) * LMS_ERROR_R > 0
              and abs(end_f - ideal_f) <= 2 and abs(end_r - ideal_r) <= 2 and not status & 16)
    record("lms_converges", passed, trim_f_start=base, trim_f_end=end_f, trim_f_rest=ideal_f,
           trim_r_start=base, trim_r_end=end_r, trim_r_rest=ideal_r, steps_against_f=wrong_f,
           steps_against_r=wrong_r, cycles=bench.ld_cycles, cal_fail=(status >> 4) & 1, fits=source)


@cocotb.test()
async def calibration_fails(dut):
    """The fb line needs a unit delay beyond its longest trim: cal_fail must rise and the trims hold."""
    nint, nfrac = CHANNELS["n16_3"]
    preset_f = CAL_FAIL_PRESET
    bench, source = await bring_up(dut, "tt", nint, nfrac, trim_f=plant_fits.TRIM_RESET + CAL_FAIL_ERROR,
                                   trim_set=(preset_f << 8) | plant_fits.TRIM_RESET)
    reached = await track_then(bench, 0)
    await bench.run(until=lambda: int(dut.u_loop.cal_fail_o.value) == 1, cycles=CAL_FAIL_CYCLES)
    failed_at = bench.ld_cycles
    held = trims(bench)
    changes = []

    def follow(bench, kind):
        if kind == "ld" and trims(bench) != held:
            changes.append(trims(bench))

    bench.watch.append(follow)
    await bench.run(cycles=HOLD_CYCLES)
    status = await bench.read(hw.STATUS)
    passed = reached and bool(status & 16) and not changes
    record("calibration_fails", passed, cal_fail=(status >> 4) & 1, cycles_to_fail=failed_at,
           trim_r=held[0], trim_f=held[1], trim_moves_after=len(changes), hold_cycles=HOLD_CYCLES,
           fits=source)


# ================================================================ lock and loss of lock
async def locked(bench):
    """Run until lock; the time in us, or None."""
    got = await bench.run(until=lambda: int(bench.dut.lock_o.value) == 1, limit_s=LOCK_LIMIT_S)
    return bench.now * 1e6 if got else None


@cocotb.test()
@cocotb.parametrize(condition=QUIET_CONDITIONS)
async def lock_quiet(dut, condition):
    """Lock comes, and stays with no loss of lock over the run. The decisions are kept for the stream."""
    corner, channel = condition
    nint, nfrac = CHANNELS[channel]
    bench, source = await bring_up(dut, corner, nint, nfrac)
    lock_us = await locked(bench)
    losses = []
    decisions = []

    def follow(bench, kind):
        if int(bench.dut.lol_o.value) or not int(bench.dut.lock_o.value):
            losses.append(bench.now)
        if kind == "ld":
            decisions.append(int(bench.dut.u_loop.decision_o.value))

    bench.watch.append(follow)
    start = bench.ld_cycles
    if lock_us is not None:
        await bench.run(cycles=QUIET_CYCLES)
    stream = RESULTS.with_name(f"locked_decisions_{corner}_{channel}.txt")
    stream.write_text("".join(f"{value}\n" for value in decisions))
    status = await bench.read(hw.STATUS)
    count = await bench.read(hw.MON_COUNT)
    density = await bench.read(hw.MON_DENSITY)
    expected = monitor.expected_count(nint, nfrac)
    passed = (lock_us is not None and not losses and not status & 2 and abs(count - expected) <= 2
              and 384 <= density <= 640)
    record(f"lock_quiet_{corner}_{channel}", passed, lock_us=lock_us if lock_us is not None else -1.0,
           locked_cycles=bench.ld_cycles - start, losses=len(losses), mon_count=count,
           mon_expected=expected, mon_density=density, fits=source)


@cocotb.test()
async def reference_lost(dut):
    """The reference stops in lock and returns: flags from the clk_pre side, then a restart to lock."""
    nint, nfrac = CHANNELS["n16_3"]
    bench, source = await bring_up(dut, "tt", nint, nfrac)
    lock_us = await locked(bench)
    stop = bench.now
    bench.stop_reference()
    flagged = await bench.run(until=lambda: int(dut.lol_o.value) == 1 and int(dut.lock_o.value) == 0,
                              limit_s=LOST_LIMIT_S)
    flag_us = (bench.now - stop) * 1e6
    await bench.run(limit_s=REF_OFF_S)
    held = int(dut.lol_o.value) == 1 and int(dut.lock_o.value) == 0
    back = bench.now
    bench.restore_reference()
    restarted = await bench.run(until=lambda: bench.state() == "band", limit_s=LOST_LIMIT_S)
    relock_us = await locked(bench)
    first = await bench.read(hw.STATUS)
    second = await bench.read(hw.STATUS)
    passed = (lock_us is not None and flagged and held and restarted and relock_us is not None
              and first & 2 and not second & 2)
    record("reference_lost", passed, lock_us=lock_us or -1.0, flag_us=flag_us,
           relock_us=(relock_us - back * 1e6) if relock_us else -1.0, lol_first_read=(first >> 1) & 1,
           lol_second_read=(second >> 1) & 1, fits=source)


# ================================================================ registers
@cocotb.test()
async def refused_pairs(dut):
    """Illegal NINT and NFRAC pairs are refused whole at a restart; a legal one is taken."""
    nint, nfrac = CHANNELS["n16_3"]
    bench, source = await bring_up(dut, "tt", nint, nfrac)
    await bench.run(limit_s=2e-6)
    results = []
    for pair, legal in (((19, 0), False), ((18, 1), False), ((11, 65535), False), ((12, 0), True),
                        ((18, 0), True)):
        before = (await bench.read(hw.NINT), await bench.read(hw.NFRAC))
        await bench.write(hw.NINT, pair[0])
        await bench.write(hw.NFRAC, pair[1])
        await bench.write(hw.CTRL, 0b111)
        await bench.run(limit_s=0.2e-6)
        after = (await bench.read(hw.NINT), await bench.read(hw.NFRAC))
        status = await bench.read(hw.STATUS)
        applied = (int(dut.u_loop.nint_i.value), int(dut.u_loop.nfrac_i.value))
        refused = bool(status & 8)
        good = (after == pair and applied == pair and not refused) if legal else \
               (after == before and applied == before and refused)
        results.append(good)
        print(f"pair {pair}: legal {legal}, refused {refused}, reads {after}, loop {applied}")
    record("refused_pairs", all(results), pairs=len(results), right=sum(results), fits=source)


# ================================================================ restarts
@cocotb.test()
async def restart_in_fll(dut):
    """A restart in the middle of the FLL must leave no FLL step inside the next band search."""
    nint, nfrac = CHANNELS["n16_3"]
    target = (nint + nfrac / model.FRACTION) * F_REF
    bench, source = await bring_up(dut, "tt", nint, nfrac)
    await bench.run(until=lambda: bench.state() == "fll", limit_s=TIME_LIMIT_S)
    await bench.run(limit_s=RESTART_AFTER_S)
    await bench.write(hw.CTRL, 0b111)
    moves = []

    def follow(bench, kind):
        if kind == "ref" and bench.state() == "band":
            word = int(bench.dut.u_fll.word_o.value)
            if not moves or moves[-1] != word:
                moves.append(word)

    bench.watch.append(follow)
    trace = Trace()
    bench.watch.append(trace)
    await bench.run(until=lambda: trace.track_at is not None, limit_s=TIME_LIMIT_S)
    reached = trace.track_at is not None
    if reached:
        await bench.run(until=lambda: len(trace.dt) >= TRACK_CYCLES, limit_s=TIME_LIMIT_S)
    error = frequency_error_ppm(trace, target) if reached else math.inf
    passed = reached and len(moves) == 1 and abs(error) <= LOCK_LIMIT_PPM
    record("restart_in_fll", passed, words_in_band=len(moves), error_ppm=error,
           track_us=trace.track_at * 1e6 if reached else -1.0, fits=source)


# ================================================================ monitor
def monitor_setup(bench, nint, nfrac):
    """Skew clk_pre behind the sampled Johnson state; the windows record, and its watcher."""
    period = 1 / ((nint + nfrac / model.FRACTION) * F_REF)
    bench.set_pre_skew(monitor.pre_skew_s(nint, nfrac, F_REF), period)
    windows = monitor.Windows(monitor.expected_count(nint, nfrac))

    def follow(bench, kind):
        if kind == "ref":
            dut = bench.dut
            windows.observe(int(dut.u_monitor.window_o.value), int(dut.monitor_alarm_o.value),
                            int(dut.u_monitor.count_o.value))

    bench.watch.append(follow)
    return windows


def status_alarm(status):
    return bool(status & 32) and bool(status & 64)


@cocotb.test()
@cocotb.parametrize(channel=MONITOR_CHANNELS, sign=tuple(STEP_SIGNS), phase=tuple(STEP_PHASES))
async def monitor_flag(dut, channel, sign, phase):
    """In lock the DCO is held 1 % off its channel; the monitor must flag it, with the right sign."""
    nint, nfrac = CHANNELS[channel]
    name = f"monitor_flag_{channel}_{sign}_{phase}"
    bench, source = await bring_up(dut, "tt", nint, nfrac)
    windows = monitor_setup(bench, nint, nfrac)
    threshold = monitor.threshold_counts(nint, nfrac)
    await bench.write(hw.MON_THR, threshold)
    lock_us = await locked(bench)
    if lock_us is None:
        record(name, False, reason="no lock", state=bench.state(), fits=source)
        return

    # step at the chosen share of a window
    start = int(STEP_PHASES[phase] * monitor.WINDOW)
    await bench.run(until=lambda: int(dut.u_monitor.cycle_q.value) == start, cycles=2 * monitor.WINDOW)
    alarm_before = int(dut.monitor_alarm_o.value)
    step = STEP_SIGNS[sign] * monitor.STEP
    windows.mark()

    # The DCO is held rather than scaled, so that no window after the step reads less than the full
    # error because the loop's integral has pulled part of it back.
    bench.hold_dco((nint + nfrac / model.FRACTION) * F_REF * (1 + step))
    await bench.run(until=lambda: windows.until_flag is not None or windows.count >= FLAG_WINDOWS,
                    cycles=(FLAG_WINDOWS + 1) * monitor.WINDOW)
    status = await bench.read(hw.STATUS)

    # every full window after the step must read the step itself
    counted = [error / windows.expected for error in windows.errors]
    full = [abs(error - step * windows.expected) for error in windows.errors[1:]]
    flagged = windows.until_flag is not None
    passed = (not alarm_before and flagged and status_alarm(status) and counted and counted[-1] * step > 0
              and all(miss <= MONITOR_COUNTS for miss in full))
    record(name, passed, windows=windows.until_flag if flagged else windows.count, flagged=int(flagged),
           step_pct=step * 100, step_cycle=start, threshold_counts=threshold,
           flag_error_pct=counted[-1] * 100 if counted else math.nan,
           full_window_miss_counts=max(full, default=0.0), alarm_before=alarm_before,
           status_alarm=int(status_alarm(status)), lock_us=lock_us, skew_ns=bench.pre_skew * 1e9,
           fits=source)


@cocotb.test()
@cocotb.parametrize(channel=MONITOR_CHANNELS)
async def monitor_quiet(dut, channel):
    """Locked at the corner with the most DCO wander, with the skewed count: no window may flag."""
    nint, nfrac = CHANNELS[channel]
    name = f"monitor_quiet_{channel}"
    corner, wander = monitor.worst_wander({key: plant_fits.for_case(key, nint, nfrac)[0] for key in CORNERS})
    bench, source = await bring_up(dut, corner, nint, nfrac)
    windows = monitor_setup(bench, nint, nfrac)
    threshold = monitor.threshold_counts(nint, nfrac)
    await bench.write(hw.MON_THR, threshold)
    lock_us = await locked(bench)
    if lock_us is None:
        record(name, False, reason="no lock", corner=corner, state=bench.state(), fits=source)
        return

    windows.mark()
    await bench.run(until=lambda: windows.count >= QUIET_WINDOWS, cycles=(QUIET_WINDOWS + 1) * monitor.WINDOW)
    passed = windows.count == QUIET_WINDOWS and windows.flags == 0 and windows.error_max <= MONITOR_COUNTS
    record(name, passed, flags=windows.flags, windows=windows.count, error_max_counts=windows.error_max,
           threshold_counts=threshold, corner=corner, wander_ps=wander * 1e12, lock_us=lock_us,
           skew_ns=bench.pre_skew * 1e9, fits=source)


# ================================================================ K_P regulation
class Regulated:
    """Per-ld record in TRACK: the regulator's K_P, the time difference, the DCO code, and the
    decision register's product with the probe bits 3 and 4 (+-1 where they agree, else 0)."""

    def __init__(self):
        self.kp = []
        self.dt = []
        self.codes = []
        self.products = []

    def __call__(self, bench, kind):
        if kind == "ld" and bench.state() == "track":
            loop = bench.dut.u_loop
            self.kp.append(int(loop.kp_o.value))
            self.dt.append(bench.last["dt_s"])
            self.codes.append(bench.last_codes[1])
            bits = int(loop.gen_regulator.u_regulator.lfsr_q.value)
            old, older, early = (bits >> 3) & 1, (bits >> 4) & 1, int(loop.decision_o.value)
            self.products.append(0 if old != older else (1 if early == old else -1))

    def windows(self):
        return [self.kp[index] for index in range(0, len(self.kp), model.REG_WINDOW)]


async def regulated_run(dut, corner, channel, windows, noise_db=0.0):
    """Cold start to TRACK and the given regulator windows in it: the record, band and fits' source."""
    nint, nfrac = CHANNELS[channel]
    bench, source = await bring_up(dut, corner, nint, nfrac, noise_db=noise_db)
    trace = Regulated()
    bench.watch.append(trace)
    reached = await bench.run(until=lambda: bench.state() == "track", limit_s=TIME_LIMIT_S)
    if reached:
        await bench.run(until=lambda: len(trace.kp) >= windows * model.REG_WINDOW + 2,
                        cycles=(windows + 1) * model.REG_WINDOW)
    return bench, trace, reached, source


def loop_gain(bench, trace, cycles):
    """The loop gain of a cycle from the decisions' correlation with the probe, and the rms time
    difference with the gain that it would give a Gaussian time error (for the record only)."""
    gain = 2 * sum(trace.products[-cycles:]) / cycles
    dt = [value for value in trace.dt[-cycles:] if not math.isnan(value)]
    sigma = math.sqrt(sum(value * value for value in dt) / len(dt) - (sum(dt) / len(dt)) ** 2)
    band = int(bench.dut.band_o.value)
    code = round(sum(trace.codes[-cycles:]) / cycles)
    step_s = bench.plant.tuning.slope_ppm(band, code, 8) / 32 * 1e-6 / F_REF
    return gain, sigma, math.sqrt(2 / math.pi) / sigma * trace.kp[-1] / 16 * step_s


@cocotb.test()
async def regulator_noise(dut):
    """Twice the DCO noise's rms: the regulator must raise K_P and hold the loop gain at its target."""
    runs, target = {}, 2 * model.REG_TARGET / model.REG_WINDOW
    for name, noise_db in (("nominal", 0.0), ("doubled", REG_NOISE_DB)):
        windows = REG_WINDOWS[name]
        bench, trace, reached, source = await regulated_run(dut, "tt", "n16_3", windows, noise_db)
        if not reached or len(trace.kp) < windows * model.REG_WINDOW:
            record("regulator_noise", False, reason=f"{name}: no TRACK or too few cycles", fits=source)
            return
        gain, sigma, gaussian = loop_gain(bench, trace, REG_MEASURED * model.REG_WINDOW)
        runs[name] = {"kp_start": trace.kp[0], "kp_end": trace.kp[-1], "gain": gain, "sigma_ps": sigma * 1e12,
                      "gaussian": gaussian, "windows": trace.windows(), "source": source}
        print(f"{name}: K_P by window {runs[name]['windows']}, loop gain {gain:.4f} (rms {sigma * 1e12:.2f} ps "
              f"would give {gaussian:.4f})")
    nominal, doubled = runs["nominal"], runs["doubled"]
    passed = (doubled["kp_end"] >= REG_KP_RISE * nominal["kp_end"]
              and all(abs(run["gain"] / target - 1) <= REG_GAIN_SPREAD for run in runs.values())
              and doubled["kp_end"] < doubled["kp_start"] << model.KP_CEILING)
    record("regulator_noise", passed, kp_start=nominal["kp_start"], kp_nominal=nominal["kp_end"],
           kp_doubled=doubled["kp_end"], gain_target=target, gain_nominal=nominal["gain"],
           gain_doubled=doubled["gain"], gaussian_nominal=nominal["gaussian"], gaussian_doubled=doubled["gaussian"],
           sigma_nominal_ps=nominal["sigma_ps"], sigma_doubled_ps=doubled["sigma_ps"], fits=nominal["source"])


@cocotb.test()
async def regulator_slip(dut):
    """The DCO is held off its channel in TRACK until the loop slips: K_P must not move, and after
    the release it must stay near its value before."""
    nint, nfrac = CHANNELS["n16_3"]
    bench, trace, reached, source = await regulated_run(dut, "tt", "n16_3", 2)
    if not reached:
        record("regulator_slip", False, reason="no TRACK", fits=source)
        return
    before, slips = trace.kp[-1], bench.plant.slips
    tuning = bench.plant.tuning
    bench.hold_dco((nint + nfrac / model.FRACTION) * F_REF * (1 + SLIP_HOLD_PPM * 1e-6))
    start = len(trace.kp)
    await bench.run(cycles=SLIP_WINDOWS * model.REG_WINDOW)
    held = trace.kp[start:]
    slipped = bench.plant.slips - slips
    bench.plant.tuning = tuning
    await bench.run(cycles=SLIP_SETTLE * model.REG_WINDOW)
    after = trace.kp[-1]
    passed = (slipped > 0 and set(held) == {before} and abs(after / before - 1) <= SLIP_KP_LIMIT
              and bench.state() == "track")
    record("regulator_slip", passed, kp_before=before, kp_held_min=min(held), kp_held_max=max(held),
           kp_after=after, slips=slipped, fits=source)


# ================================================================ trim curve
CURVE_POINTS = {16: (0x8A, 0x95), 15: (0x70, 0x60)}     # NINT: (trim_f, trim_r)


def loop_trims(dut):
    return int(dut.u_loop.trim_f_o.value), int(dut.u_loop.trim_r_o.value)


@cocotb.test()
async def trim_curve(dut):
    """The trims preset before ALIGN come from the applied NINT's curve point, and lock copies the
    loop's trims into that point alone."""
    nint, nfrac = CHANNELS["n16_3"]
    bench, source = await bring_up(dut, "tt", nint, nfrac)
    for point, (trim_f, trim_r) in CURVE_POINTS.items():
        await bench.write(hw.CURVE + 4 * (point - 12), (trim_f << 8) | trim_r)
    await bench.write(hw.CTRL, 0b111)
    await bench.run(until=lambda: bench.state() == "fll", limit_s=TIME_LIMIT_S)
    preset_16 = loop_trims(dut)
    seen = set()

    def follow(bench, kind):
        if kind == "ref":
            seen.add((int(bench.dut.u_registers.trim_f_i.value), int(bench.dut.u_registers.trim_r_i.value)))

    bench.watch.append(follow)
    lock_us = await locked(bench)
    await bench.run(limit_s=1e-6)
    learned = await bench.read(hw.CURVE + 4 * (16 - 12))
    kept = await bench.read(hw.CURVE + 4 * (15 - 12))
    learned = (learned >> 8, learned & 0xFF)
    kept = (kept >> 8, kept & 0xFF)

    # a restart on a channel of NINT 15 takes that point
    await bench.write(hw.NINT, 15)
    await bench.write(hw.NFRAC, 32768)
    await bench.write(hw.CTRL, 0b111)
    await bench.run(until=lambda: bench.state() == "fll", limit_s=TIME_LIMIT_S)
    preset_15 = loop_trims(dut)
    passed = (preset_16 == CURVE_POINTS[16] and preset_15 == CURVE_POINTS[15] and lock_us is not None
              and learned in seen and kept == CURVE_POINTS[15])
    record("trim_curve", passed, preset_16=f"{preset_16[0]:#x}/{preset_16[1]:#x}",
           preset_15=f"{preset_15[0]:#x}/{preset_15[1]:#x}", learned=f"{learned[0]:#x}/{learned[1]:#x}",
           kept_15=f"{kept[0]:#x}/{kept[1]:#x}", lock_us=lock_us if lock_us is not None else -1.0, fits=source)


# ================================================================ activity for the flow's power
@cocotb.test()
async def power_window(dut):
    """Locked on 16 + 19661/65536 at tt through the value dump's window of power_dump.sv, which
    the flow bench builds beside boxtick_top. The logic bench does not run this case."""
    nint, nfrac = CHANNELS["n16_3"]
    settle_ps = int(cocotb.plusargs.get("power_settle_ps", 0))
    window_ps = int(cocotb.plusargs.get("power_window_ps", 0))
    bench, source = await bring_up(dut, "tt", nint, nfrac)
    lock_us = await locked(bench)
    losses = []

    def follow(bench, kind):
        if int(bench.dut.lol_o.value) or not int(bench.dut.lock_o.value):
            losses.append(bench.now)

    bench.watch.append(follow)
    if lock_us is not None:
        await bench.run(limit_s=(settle_ps + window_ps) * 1e-12 + 0.2e-6)
    passed = lock_us is not None and window_ps > 0 and not losses
    record("power_window", passed, lock_us=lock_us if lock_us is not None else -1.0, settle_ps=settle_ps,
           window_ps=window_ps, losses=len(losses), fits=source)
