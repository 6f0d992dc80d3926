#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dco_second_cut.py  DCO second-cut figures from plain ngspice decks
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boxtick import dco, dco_noise, measure, spice  # noqa: E402

TARGET        = 800.0e6      # the loop's channel near 800 MHz
STEPS         = 50           # time steps a cycle
# Edge times interpolated at 50 steps a cycle beat with the period by about 0.3 ps, which the
# carry figures would read as phase, so the carry runs take 200.
CARRY_STEPS   = 200
CODE_SETTLE   = 3e-9         # after a code change the DAC has no mirror pole to wait for
WINDOW_CYCLES = 16

# band change across every bit, 31 -> 32 and back
BAND_LOW, BAND_HIGH = 31, 32
BAND_FINE     = 512
BAND_FIRST    = 100e-9       # first change, after the plates settle from the operating point
BAND_HOLD     = 300e-9       # each band held this long
BAND_AFTER    = 200e-9       # the figure's window starts here after a change
BAND_WINDOW   = 20e-9

# one-code changes: a bit-5 carry (223 <-> 224) and a unit carry (511 <-> 512)
CARRIES       = {"bit5": (223, 224), "unit": (511, 512)}
CARRY_SLOT    = 30e-9        # each code held this long
CARRY_FIT     = 10e-9        # the settled line is fitted over the slot's last 10 ns
PHASE_SETTLED = 0.2e-12      # settled once the extra phase stays within this of its final value

SLOPE_CODES   = tuple(range(0, 1024, 64)) + (1023,)
PROBE_STEPS   = 10           # as the dco bench's probe
# Band search counts 32 reference cycles at the middle code, 0.3 % a count, and keeps the slowest
# band that still runs fast, so a channel lands between the middle code and one band step below it.
COUNT_RESOLUTION = 0.003
NEAR_BANDS    = 3            # bands either side of the envelope's guess that the channel search reads
DRIFT_TEMPS   = (-40.0, 125.0)   # the specification's temperature range


# ---------------------------------------------------------------- decks
def code_sources(band_steps, fine_steps, buffered):
    """PWL sources for band and fine bits from [(time, code)], each through 1 kohm, or through
    the logic's buf_2 cells where buffered is set."""
    text = []
    for name, steps, width in (("b", band_steps, 6), ("f", fine_steps, 10)):
        for bit in range(width):
            points = [f"0 {{vdd*{(steps[0][1] >> bit) & 1}}}"]
            for (_, before), (when, after) in zip(steps[:-1], steps[1:]):
                points += [f"{when:.6e} {{vdd*{(before >> bit) & 1}}}",
                           f"{when + dco.CODE_EDGE:.6e} {{vdd*{(after >> bit) & 1}}}"]
            source = f"V{name}{bit}  s{name}{bit}  0  pwl(" + " ".join(points) + ")"
            if buffered:
                text += [source, f"X{name}{bit}  s{name}{bit} 0 0 vdd vdd {name}{bit} sky130_fd_sc_hd__buf_2"]
            else:
                text += [source, f"R{name}{bit}  s{name}{bit}  {name}{bit}  1k"]
            text.append(f"C{name}{bit}  {name}{bit}  0  {dco.CODE_LOAD}")
    return text


def transient(where, title, band_steps, fine_steps, stop, frequency, fast=True, buffered=False,
              probes=("v(out)",), extra=(), steps=STEPS):
    step = 1 / (steps * frequency)
    text = [f"* {title}"] + dco.bench_lines(where, fast=fast) + [""]
    if buffered:
        text.append(spice.kit_cells(["sky130_fd_sc_hd__buf_2"]))
    text += code_sources(band_steps, fine_steps, buffered) + list(extra)
    text += ["", ".ic v(xdco.n1)=0", ".option method=trap", spice.TRAN_OPTIONS,
             f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             ".control", "set wr_singlescale", "run",
             f"meas tran idd_dco avg i(Vdd) from={dco.START:.4e} to={stop:.4e}",
             "wrdata out.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(text) + "\n"


def run(where, name, deck, probes=("v(out)",)):
    folder = where["folder"] / name
    log = spice.run(deck, folder, name)
    waves = spice.read_wrdata(folder / "out.txt", list(probes))
    return waves, spice.measures(log)


def rising(where, waves):
    return measure.crossings(waves["time"], waves["v(out)"], where["vdd"] / 2)


# ---------------------------------------------------------------- probe
def probe(where, name="probe"):
    """f at fine 0 and fine max in the probed bands, and every band's (f0, f1023) read from them."""
    found = dco.probe(where, where["folder"], name, PROBE_STEPS, dco.BAND_PROBE)
    bounds = dco.envelope(found, dco.BAND_PROBE)
    lows = np.array([bounds[band][0] / (1 - dco.MARGIN) for band in range(dco.BANDS)])
    highs = np.array([bounds[band][1] / (1 + dco.MARGIN) for band in range(dco.BANDS)])
    figures = {f"f_{band}_{fine}_mhz": value / 1e6 for (band, fine), value in zip(dco.probe_codes(dco.BAND_PROBE), found)}
    return figures, lows, highs


def channel(where, lows, highs, target=TARGET):
    """(band, fine, band step in %) of the channel as the logic finds it, from measured frequencies.

    Band search keeps the slowest band that still runs faster than target at the middle code. The
    fine code is log-linear in the measured f at codes 0, 512 and 1023, on the side of 512 that
    holds target. The band step is the ratio of that band's middle code to the next one's. The
    probe's envelope only guesses the band, because it misses a band's frequency by up to 6 %,
    so the bands read move on until they bracket target.
    """
    middle = (dco.FINE_MAX + 1) // 2
    first = max(0, dco.choose_band(target, lows, highs) - NEAR_BANDS)
    for attempt in range(4):
        bands = list(range(first, min(dco.BANDS, first + 2 * NEAR_BANDS + 2)))
        found = np.array(codes_deck(where, [(band, middle) for band in bands], f"channel_bands{attempt}",
                                    frequency=1.2 * target))
        if np.any(np.diff(found) >= 0):
            raise measure.MeasureError(f"bands {bands[0]} to {bands[-1]} do not slow down at the middle code")
        fast = np.nonzero(found > target)[0]
        if fast.size == 0 and bands[0] > 0:
            first = max(0, bands[0] - len(bands) + 1)
        elif fast.size == len(bands) and bands[-1] < dco.BANDS - 1:
            first = bands[-1]
        else:
            break
    else:
        raise measure.MeasureError(f"no band near {bands[0]} to {bands[-1]} brackets {target / 1e6:.0f} MHz "
                                   f"at the middle code")
    index = int(fast[-1]) if fast.size else 0
    if index + 1 < len(bands):
        step = (found[index] / found[index + 1] - 1) * 100
    else:
        step = (found[index - 1] / found[index] - 1) * 100
    low, high = codes_deck(where, [(bands[index], 0), (bands[index], dco.FINE_MAX)], "channel_ends",
                           frequency=1.4 * target)
    if not low < found[index] < high:
        raise measure.MeasureError(f"band {bands[index]}: f at codes 0, {middle} and {dco.FINE_MAX} does not rise")
    points = np.array([0, middle, dco.FINE_MAX]), np.log([low, found[index], high])
    fine = int(np.clip(round(np.interp(np.log(target), points[1], points[0])), 0, dco.FINE_MAX))
    return bands[index], fine, float(step)


# ---------------------------------------------------------------- band change
def band_settle(where):
    """Worst distance from the final frequency 200 ns after a band change, 31 -> 32 and back."""
    changes = [BAND_FIRST, BAND_FIRST + BAND_HOLD]
    steps = [(0.0, BAND_LOW), (changes[0], BAND_HIGH), (changes[1], BAND_LOW)]
    stop = changes[1] + BAND_HOLD
    waves, _ = run(where, "band", transient(where, "dco band change", steps, [(0.0, BAND_FINE)], stop, 1.0e9))
    edges = rising(where, waves)
    figures = {}
    for change, label in zip(changes, ("up", "down")):
        final = measure.window_frequency(edges, change + BAND_HOLD - BAND_WINDOW, change + BAND_HOLD, 8)
        early = measure.window_frequency(edges, change + BAND_AFTER, change + BAND_AFTER + BAND_WINDOW, 8)
        figures[f"band_settle_{label}_ppm"] = (early / final - 1) * 1e6
        for after in (20e-9, 50e-9, 100e-9):
            moved = measure.window_frequency(edges, change + after, change + after + BAND_WINDOW, 8)
            figures[f"band_{label}_{after * 1e9:.0f}ns_ppm"] = (moved / final - 1) * 1e6
    figures["band_settle_ppm"] = max(abs(figures["band_settle_up_ppm"]), abs(figures["band_settle_down_ppm"]))
    return figures


# ---------------------------------------------------------------- carries
def extra_phase(edges, twin, change, slot):
    """(extra phase in s, settling time in s) of a code change at change, from the rising edges
    of the run and of its twin, the same deck without the change.

    The difference of the two edge trains drops whatever both runs share (the bias and plates
    settling from the operating point). Lines fitted to the difference over the 10 ns before the
    change and over the slot's last CARRY_FIT meet a clean step at the change; the extra phase
    is their offset there, positive for a delay. The settling time runs to the last edge whose
    difference misses the late line by more than PHASE_SETTLED.
    """
    count = min(edges.size, twin.size)
    time, difference = edges[:count], edges[:count] - twin[:count]
    before = (time > change - 10e-9) & (time < change)
    after = (time > change) & (time < change + slot)
    late = after & (time > change + slot - CARRY_FIT)
    if before.sum() < 6 or late.sum() < 6:
        raise measure.MeasureError(f"too few edges about the code change at {change * 1e9:.1f} ns")
    old = np.polyfit(time[before], difference[before], 1)
    new = np.polyfit(time[late], difference[late], 1)
    shift = np.polyval(new, change) - np.polyval(old, change)
    missed = np.nonzero(after & (np.abs(difference - np.polyval(new, time)) > PHASE_SETTLED))[0]
    settle = (time[missed[-1]] - change) if missed.size else 0.0
    return shift, settle


def carries(where, band, frequency):
    """Extra phase and settling of one-code changes across a bit-5 and a unit carry, through the
    logic's output cells, each way."""
    figures = {}
    for label, (low, high) in CARRIES.items():
        steps = [(0.0, low), (dco.START + 20e-9, high), (dco.START + 20e-9 + CARRY_SLOT, low)]
        stop = steps[-1][0] + CARRY_SLOT
        trains = []
        for name, fine in ((f"carry_{label}", steps), (f"carry_{label}_twin", steps[:1])):
            waves, _ = run(where, name, transient(where, f"dco carry {label}", [(0.0, band)], fine, stop,
                                                  frequency * 1.1, fast=False, buffered=True,
                                                  steps=CARRY_STEPS))
            trains.append(rising(where, waves))
        shifts, settles = [], []
        for change, _ in steps[1:]:
            shift, settle = extra_phase(trains[0], trains[1], change, CARRY_SLOT)
            shifts.append(shift)
            settles.append(settle)
        figures[f"carry_phase_{label}_ps"] = max(abs(value) for value in shifts) * 1e12
        figures[f"carry_settle_{label}_ns"] = max(settles) * 1e9
    figures["carry_phase_ps"] = max(figures[f"carry_phase_{label}_ps"] for label in CARRIES)
    figures["fine_settle_ns"] = max(figures[f"carry_settle_{label}_ns"] for label in CARRIES)
    return figures


# ---------------------------------------------------------------- DAC slope
def slope(where, band, frequency):
    """f over SLOPE_CODES in the channel's band, one deck, and the DAC's slope in ppm a code
    between neighbouring codes."""
    slot = CODE_SETTLE + WINDOW_CYCLES / frequency * 1.15
    steps = [(dco.START + index * slot if index else 0.0, code) for index, code in enumerate(SLOPE_CODES)]
    stop = dco.START + len(SLOPE_CODES) * slot
    waves, _ = run(where, "slope", transient(where, "dco fine slope", [(0.0, band)], steps, stop, frequency * 1.25,
                                             fast=False))
    edges = rising(where, waves)
    found = np.array([measure.window_frequency(edges, dco.START + index * slot + CODE_SETTLE,
                                               dco.START + (index + 1) * slot, 8) for index in range(len(SLOPE_CODES))])
    if np.any(np.diff(found) <= 0):
        raise measure.MeasureError(f"band {band}: f does not rise with every fine code step")
    codes = np.array(SLOPE_CODES, float)
    gains = np.diff(np.log(found)) / np.diff(codes) * 1e6
    return found, codes, gains


def slope_figures(found, codes, gains, band_step_pct):
    """Gain and slope figures over the codes that a channel can lock at, from band search's rule:
    the middle code down to one band step below it, widened by a count's resolution either side.
    The figures over the middle code plus or minus one band step are printed beside them."""
    found, codes, gains = (np.asarray(values, float) for values in (found, codes, gains))
    if (found.shape != codes.shape or gains.shape != (codes.size - 1,) or not np.all(np.isfinite(found))
            or not np.all(np.isfinite(gains)) or found[-1] <= found[0] or not band_step_pct > 0):
        raise measure.MeasureError("the slope run's frequencies, codes and gains do not match")
    middle = (dco.FINE_MAX + 1) // 2
    span = np.log(found[-1] / found[0])
    reach = dco.FINE_MAX * np.log(1 + band_step_pct / 100) / span
    spare = dco.FINE_MAX * np.log(1 + COUNT_RESOLUTION) / span
    centres = (codes[1:] + codes[:-1]) / 2
    figures = {"fine_range_band_pct": (found[-1] / found[0] - 1) * 100,
               "gain_mid_ppm": float(np.interp(middle, centres, gains)),
               "used_low_code": float(max(0, middle - reach - spare)),
               "used_high_code": float(min(dco.FINE_MAX, middle + spare))}
    for tag, low, high in (("", middle - reach - spare, middle + spare), ("_symmetric", middle - reach, middle + reach)):
        # a segment counts where any of it lies inside the codes
        used = (codes[1:] > low) & (codes[:-1] < high)
        figures[f"gain_min{tag}_ppm"] = float(gains[used].min())
        figures[f"gain_max{tag}_ppm"] = float(gains[used].max())
        figures[f"slope_ratio{tag}"] = float(gains[used].max() / gains[used].min())
    return figures


# ---------------------------------------------------------------- drift with the band held
def codes_deck(where, codes, name, slot=30e-9, frequency=2.0e9):
    """f at each (band, fine) in one deck, the bias tracking, STEPS time steps a cycle at frequency."""
    steps = [(dco.START + index * slot if index else 0.0, code) for index, code in enumerate(codes)]
    stop = dco.START + len(codes) * slot
    waves, _ = run(where, name, transient(where, f"dco codes {name}", [(time, band) for time, (band, _) in steps],
                                          [(time, fine) for time, (_, fine) in steps], stop, frequency))
    edges = rising(where, waves)
    return [measure.window_frequency(edges, dco.START + index * slot + 12e-9, dco.START + (index + 1) * slot, 8)
            for index in range(len(codes))]


def with_temperature(where, temperature):
    """The corner at another temperature: a copy of its header with the .temp line replaced."""
    header = where["header"].read_text()
    if ".temp" not in header:
        raise spice.SimulationError(f"{where['header']} sets no temperature")
    lines = [f".temp {temperature:g}" if line.startswith(".temp") else line for line in header.splitlines()]
    path = where["folder"] / f"header_{temperature:g}.spice"
    path.write_text("\n".join(lines) + "\n")
    return {**where, "header": path, "temp": temperature}


def drift(where):
    """Locked on the channel at one end of the temperature range and moved to the other with the
    band held: the fine range left beyond the word that the channel then needs, in % of f (below
    zero, the channel is out of the band's reach)."""
    ends = {temperature: with_temperature(where, temperature) for temperature in DRIFT_TEMPS}
    bands = {}
    for temperature, corner in ends.items():
        _, lows, highs = probe(corner, f"drift_probe_{temperature:g}")
        bands[temperature] = channel(corner, lows, highs)[0]
    ends_found = {}
    for temperature, corner in ends.items():
        codes = [(band, fine) for band in sorted(set(bands.values())) for fine in (0, dco.FINE_MAX)]
        found = codes_deck(corner, codes, f"drift_bands_{temperature:g}")
        ends_found[temperature] = {code: value for code, value in zip(codes, found)}
    figures = {}
    for lock, moved in (DRIFT_TEMPS, DRIFT_TEMPS[::-1]):
        band = bands[lock]
        low, high = ends_found[lock][(band, 0)], ends_found[lock][(band, dco.FINE_MAX)]
        word = dco.fine_code(TARGET, low, high)
        there_low, there_high = ends_found[moved][(band, 0)], ends_found[moved][(band, dco.FINE_MAX)]
        # log-linear in code, as fine_code takes it
        there = there_low * (there_high / there_low) ** (word / dco.FINE_MAX)
        move = there / TARGET - 1
        room = there_high / TARGET - 1 if move < 0 else TARGET / there_low - 1
        tag = f"{lock:g}_to_{moved:g}".replace("-", "m")
        figures[f"drift_band_{tag}"] = band
        figures[f"drift_word_{tag}"] = word
        figures[f"drift_{tag}_pct"] = move * 100
        figures[f"drift_headroom_{tag}_pct"] = room * 100
    figures["drift_headroom_pct"] = min(value for name, value in figures.items() if name.startswith("drift_headroom_"))
    return figures


# ---------------------------------------------------------------- noise
def noise(where, band, fine):
    estimate = dco_noise.estimate(where, band, fine, where["folder"] / "noise")
    offsets = np.array(estimate["offsets_hz"])
    figures = {"noise_carrier_mhz": estimate["carrier_hz"] / 1e6, "wander_ppm": estimate["wander_ppm"],
               "isf_guard_miss_pct": estimate["guard_miss_pct"]}
    for label, offset in (("100k", 1e5), ("1m", 1e6), ("10m", 1e7)):
        index = int(np.argmin(abs(np.log(offsets / offset))))
        figures[f"l_{label}_dbc"] = estimate["total"][index]
        for source, levels in sorted(estimate["sources"].items()):
            figures[f"l_{label}_{source}_dbc"] = levels[index]
    for node, value in estimate["isf_mean_per_a"].items():
        figures[f"isf_mean_{node}_ppm_per_ua"] = value
        figures[f"dc_injection_{node}_ppm_per_ua"] = estimate["dc_injection_per_a"][node]
    for entry, value in estimate["sensitivity_hz_per_v"].items():
        figures[f"sensitivity_{entry}_mhz_per_v"] = value / 1e6
    return figures


# ---------------------------------------------------------------- figures
PARTS = ("band", "carry", "slope", "noise", "drift")


def main():
    where = spice.corner()
    wanted = sys.argv[1:] or list(PARTS)
    unknown = set(wanted) - set(PARTS)
    if unknown:
        raise measure.MeasureError(f"no part {sorted(unknown)}; the parts are {PARTS}")
    figures, lows, highs = probe(where)

    band, fine, band_step = channel(where, lows, highs)
    figures.update({"channel_band": band, "channel_fine": fine, "channel_band_step_pct": band_step})

    if "band" in wanted:
        figures.update(band_settle(where))
    if "carry" in wanted:
        figures.update(carries(where, band, TARGET))
    if "slope" in wanted:
        found, codes, gains = slope(where, band, TARGET)
        figures.update(slope_figures(found, codes, gains, band_step))
    if "noise" in wanted:
        figures.update(noise(where, band, fine))
    if "drift" in wanted:
        figures.update(drift(where))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dco_second_cut: {error}", file=sys.stderr)
        sys.exit(1)
