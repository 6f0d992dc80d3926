# ----------------------------------------------------------------------------
# fits.py  block fits at one corner for the loop model
# ----------------------------------------------------------------------------
import inspect
import json
import math
import re
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from boxtick import dco, dco_noise, dline, spice
from boxtick import measure as timing
from boxtick.measure import MeasureError

F_REF         = 50e6
BOLTZMANN     = 1.380649e-23

# ---------------------------------------------------------------- DCO runs
MAP_START     = 12e-9            # bias and ring start-up before the first map window
MAP_SETTLE    = 1.5e-9           # after a code change in the map
MAP_PERIODS   = 2.2              # cycles a map window holds at its band's slowest code
MAP_STEPS     = 14               # time steps a cycle at the fastest code
MAP_JUMP      = 20e-9            # extra settle after the fine DAC jumps from 1023 to 0
FINE_START    = 40e-9            # bias settled before the first fine window
FINE_SETTLE   = 30e-9            # the DAC overshoots a step and settles over about 30 ns
FINE_CYCLES   = 20               # 20 ppm is 0.5 ps over 20 cycles at 800 MHz
FINE_STEP     = 25e-12           # the transistor run's step limit, so that both decks step alike
CODE_RAMP     = 100e-12          # code source edges
SPREAD        = (0, 128, 256, 384, 512, 640, 768, 896, 1023)
SPREAD_CYCLES = 10
DENSE         = (-24, 0, 24)
NEIGHBOURS    = 2                # bands either side of the envelope's choice measured before the choice
BAND_MOVES    = 2                # neighbours tried where the chosen band's spread misses the channel
MMD_RELEASE   = 8e-9
CODE_LOAD     = dco.CODE_LOAD
CLOCK_WIRE    = 14e-15           # dco output route to mmd, prescaler and outbuf
PRESCALER_IN  = 25e-15
OUTBUF_IN     = 6e-15
DIV_LOAD      = 13e-15           # 60 um route and the cancel block's fb inverter
LD_LOAD       = 21e-15
KICK          = "v(xdco.n1)=0"

# ---------------------------------------------------------------- delay lines
TRIM_SAMPLES  = (0, 64, 128, 192, 255)
LINE_FINALS   = 1                # probes spent on the rest point; the loop's LMS does the rest
DETECTOR_SPAN = 8e-12            # the detector's bisection, as the line calibration runs it
DETECTOR_RESOLUTION = 2e-12


class FitError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlist
def subckt_ports(netlist, name):
    """Port names of a subcircuit in the bench's netlist, continuation lines joined."""
    text = Path(netlist).read_text()
    match = re.search(rf"(?mi)^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise FitError(f"{netlist} holds no subcircuit {name}")
    return match[1].replace("\n+", " ").split()


def subckt_body(netlist, name):
    text = Path(netlist).read_text()
    match = re.search(rf"(?msi)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text)
    if not match:
        raise FitError(f"{netlist} holds no subcircuit {name}")
    return match[0]


def wire_capacitance(netlist, cell, node):
    """Sum of the plain capacitors from node to vss inside a cell, in farads."""
    total = 0.0
    for line in subckt_body(netlist, cell).splitlines():
        parts = line.split()
        if len(parts) >= 4 and parts[0][0] in "Cc" and node in parts[1:3] and "vss" in parts[1:3]:
            total += spice_number(parts[3])
    if total <= 0:
        raise FitError(f"no wire capacitance on {node} in {cell}")
    return total


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if not match:
        raise FitError(f"cannot read {text!r} as a number")
    return float(match[1]) * scale.get(match[2], 1.0)


def dco_has_fast(where):
    return subckt_ports(where["netlist"], "dco")[-1].lower() == "fast"


# ---------------------------------------------------------------- DCO decks
def code_sources(codes, begins, vdd):
    """PWL sources for band and fine bits, one code a window, 1 kohm and the route from each."""
    lines = []
    for name, width, column in (("band", 6, 0), ("fine", 10, 1)):
        levels = np.array([dco.bits(code[column], width) for code in codes])
        for bit in range(width):
            points = [f"0 {vdd * levels[0, bit]:g}"]
            for index in range(1, len(codes)):
                if levels[index, bit] != levels[index - 1, bit]:
                    points += [f"{begins[index]:.6e} {vdd * levels[index - 1, bit]:g}",
                               f"{begins[index] + CODE_RAMP:.6e} {vdd * levels[index, bit]:g}"]
            lines += [f"V{name}{bit}  s{name}{bit}  0  PWL({' '.join(points)})",
                      f"R{name}{bit}  s{name}{bit}  {name}{bit}  1k",
                      f"C{name}{bit}  {name}{bit}  0  {CODE_LOAD:.3e}"]
    return lines


def dco_deck(where, title, codes, begins, stop, step, with_mmd, modulus=None):
    vdd = where["vdd"]
    fast = " fast" if dco_has_fast(where) else ""
    lines = [f"* {title}", spice.preamble(where).rstrip(), "",
             "*------------------------------------------------------------------ bias and dco",
             f"Vdd    vdd   0  {vdd}",
             "Ren    vdd   en  1k",
             "Xbias  vdd 0 en nbias pbias iref_dl bias",
             "Cwn    nbias 0  5f",
             "Cwp    pbias 0  5f",
             "XMdl   iref_dl iref_dl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "Xdco   vdd 0 nbias pbias " + " ".join(f"band{bit}" for bit in range(5, -1, -1)) + " "
             + " ".join(f"fine{bit}" for bit in range(9, -1, -1)) + " out" + fast + " dco"]
    if fast:
        # The filter stays shorted so that the bias settles within the start-up.
        lines += ["Rfast  vdd   fast  1k", f"Cfast  fast  0  {CODE_LOAD:.3e}"]
    lines += [""] + code_sources(codes, begins, vdd) + [""]
    saved = ["v(out)"]
    if with_mmd:
        code = modulus - 12
        lines += ["*------------------------------------------------------------------ mmd and loads",
                  f"Vrst   rst_src 0  PWL(0 {vdd} {MMD_RELEASE:.4e} {vdd} {MMD_RELEASE + 100e-12:.4e} 0)",
                  "Rrst   rst_src rst 1k",
                  f"Crst   rst   0  {CODE_LOAD:.3e}"]
        lines += [f"Rm{bit}    {'vdd' if (code >> bit) & 1 else '0'}  mod{bit}  1k" for bit in range(3)]
        lines += [f"Cm{bit}    mod{bit}  0  {CODE_LOAD:.3e}" for bit in range(3)]
        lines += ["Xmmd   vdd 0 out mod2 mod1 mod0 rst div ld mmd",
                  f"Cdiv   div   0  {DIV_LOAD:.3e}",
                  f"Cld    ld    0  {LD_LOAD:.3e}",
                  f"Cout   out   0  {CLOCK_WIRE + PRESCALER_IN + OUTBUF_IN:.3e}"]
        saved += ["v(div)", "v(ld)"]
    else:
        lines += [f"Cout   out   0  {dco.OUT_LOAD:.3e}"]
    lines += ["",
              "* The ring starts from its balanced operating point unless one node is held.",
              f".ic {KICK}",
              ".option method=trap chgtol=1e-15",
              # With the mmd at ff, source stepping fails and the pseudo-transient search after it
              # ran for over 15 minutes; the simulator's own gmin stepping converges in a minute.
              "" if with_mmd else spice.TRAN_OPTIONS,
              f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              ".control",
              "set wr_singlescale",
              "run",
              f"wrdata waves.txt {' '.join(saved)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", saved


def run_codes(where, folder, name, codes, begins, stop, step, with_mmd=False, modulus=None):
    folder = Path(folder)
    text, saved = dco_deck(where, name, codes, begins, stop, step, with_mmd, modulus)
    spice.run(text, folder, name)
    return spice.read_wrdata(folder / "waves.txt", saved)


def window_frequencies(edges, begins, ends, settle, fewest):
    return np.array([timing.window_frequency(edges, begin + settle, end, fewest) for begin, end in zip(begins, ends)])


def probe_bands(where, folder):
    """The probe's envelope, and f(band, 0) and f(band, 1023) of every band read from it.

    The envelope is 1/f linear in band between the four probed codes, widened by dco.MARGIN on
    each side; the band ends are that line without the margin.
    """
    bounds = dco.envelope(dco.probe(where, folder, "probe"))
    low = np.array([bounds[band][0] for band in range(dco.BANDS)]) / (1 - dco.MARGIN)
    high = np.array([bounds[band][1] for band in range(dco.BANDS)]) / (1 + dco.MARGIN)
    return bounds, low, high


def measured_band(where, folder, bounds, low, high, target):
    """The band that holds target nearest its middle code, from the measured ends of the envelope's
    choice and NEIGHBOURS bands either side of it, and those ends as {band: (f0, f1023)}.

    The envelope alone misses the band that a map would choose by one band or more, which puts the
    channel low or high in the fine DAC.
    """
    guess = dco.choose_band(target, low, high)
    bands = [band for band in range(guess - NEIGHBOURS, guess + NEIGHBOURS + 1) if 0 <= band < dco.BANDS]
    codes = [(band, 0) for band in bands] + [(band, dco.FINE_MAX) for band in reversed(bands)]
    found, _ = dco.run_deck(where, codes, [bounds[band] for band, _ in codes], folder, "bands")
    ends = {band: (float(found[codes.index((band, 0))]), float(found[codes.index((band, dco.FINE_MAX))]))
            for band in bands}
    inside = [band for band in bands if ends[band][0] <= target <= ends[band][1]]
    if not inside:
        raise FitError(f"{target / 1e6:.3f} MHz lies in none of bands {bands[0]} to {bands[-1]}")
    band = min(inside, key=lambda band: abs(dco.fine_code(target, *ends[band]) - dco.FINE_MAX / 2))
    return band, ends


def tuning_map(where, folder, bounds):
    """f(band, fine 0) and f(band, fine 1023) for every band, one short window each.

    The probe's envelope sets each window to MAP_PERIODS cycles of its band's slowest code, and
    the step to MAP_STEPS a cycle of the fastest.
    """
    codes = [(band, 1023) for band in range(dco.BANDS)] + [(band, 0) for band in reversed(range(dco.BANDS))]
    settles = np.full(len(codes), MAP_SETTLE)
    settles[dco.BANDS] += MAP_JUMP
    windows = settles + np.array([MAP_PERIODS / bounds[band][0] for band, _ in codes])
    begins = MAP_START + np.concatenate(([0.0], np.cumsum(windows)[:-1]))
    ends = begins + windows
    step = 1 / (MAP_STEPS * max(high for _, high in bounds.values()))
    waves = run_codes(where, folder, "map", codes, begins, ends[-1], step)
    edges = timing.crossings(waves["time"], waves["v(out)"], where["vdd"] / 2)
    found = np.array([timing.window_frequency(edges, begin + settle, end, 2)
                      for begin, settle, end in zip(begins, settles, ends)])
    high = found[:dco.BANDS]
    low = found[dco.BANDS:][::-1]
    dco.band_figures(low, high)
    return low, high


def code_windows(where, folder, name, band, fines, cycles, target, with_mmd=False, modulus=None):
    """Frequency of each fine code in the band, one window each after the start-up, in code order."""
    codes = [(band, fine) for fine in fines]
    window = FINE_SETTLE + (cycles + 1) / (target * 0.85)
    begins = FINE_START + window * np.arange(len(codes))
    ends = begins + window
    begins[0] = FINE_START - FINE_SETTLE
    waves = run_codes(where, Path(folder) / name, name, codes, begins, ends[-1], FINE_STEP, with_mmd, modulus)
    edges = timing.crossings(waves["time"], waves["v(out)"], where["vdd"] / 2)
    return window_frequencies(edges, begins, ends, FINE_SETTLE, cycles), waves, edges, begins, ends


def fine_settling(edges, begins, ends):
    """Delay of the step that loses the same phase as the fine DAC's settling, from the dense run.

    Each window's edge count after FINE_SETTLE is a straight line. At a code change the previous
    window's line, carried on, leads the new one by the phase that the settling loses, which a step
    to the new rate delayed by that lead over the rate step loses too. A DAC that overshoots gains
    phase instead, and that is held as no delay, because the sampled DCO cannot take a code before
    the logic has given it.
    """
    edges = np.asarray(edges, float)
    lines = []
    for start, stop in zip(begins, ends):
        index = np.nonzero((edges > start + FINE_SETTLE) & (edges < stop))[0]
        if index.size < 8:
            raise FitError("too few DCO edges in a window of the fine settling fit")
        lines.append(np.polyfit(edges[index] - start, index.astype(float), 1))
    delays = []
    for window in range(1, len(lines)):
        change = begins[window] + CODE_RAMP / 2
        before = np.polyval(lines[window - 1], change - begins[window - 1])
        after = np.polyval(lines[window], change - begins[window])
        step = lines[window][0] - lines[window - 1][0]
        if step == 0:
            raise FitError("two codes of the fine settling fit run at the same rate")
        delays.append((before - after) / step)
    return max(0.0, float(np.mean(delays)))


def spread_band(where, folder, band, target):
    """Band, codes and frequencies of the spread run in the band that holds the target.

    The band comes from the probe's envelope, which is only a line between four codes, so a band
    whose spread misses the target gives way to its neighbour on the target's side.
    """
    spread = np.array(SPREAD)
    tried = []
    for attempt in range(BAND_MOVES + 1):
        name = "spread" if attempt == 0 else f"spread_band{band}"
        found = code_windows(where, folder, name, band, spread, SPREAD_CYCLES, target)[0]
        tried.append(f"band {band} {found[0] / 1e6:.1f} to {found[-1] / 1e6:.1f} MHz")
        if found[0] <= target <= found[-1]:
            return band, spread, found
        band += 1 if target < found[0] else -1
        if not 0 <= band < dco.BANDS:
            break
    raise FitError(f"{target / 1e6:.3f} MHz lies in none of the bands run: {', '.join(tried)}")


def fine_sweep(where, folder, band, modulus, target):
    """Band, frequency at fine codes spread over the DAC and close around the channel, and the mmd's edges.

    The DAC is far from log-linear in code, so the spread run places the dense one.
    """
    band, spread, found = spread_band(where, folder, band, target)
    estimate = channel_word(spread, found, target)[0] / 32
    dense = sorted({int(np.clip(round(estimate + offset), 0, 1023)) for offset in DENSE})
    near, waves, edges, begins, ends = code_windows(where, folder, "dense", band, dense, FINE_CYCLES, target, True,
                                                    modulus)
    settle = fine_settling(edges, begins, ends)
    keep = [index for index, code in enumerate(spread) if min(abs(code - other) for other in dense) > 8]
    fines = np.concatenate([spread[keep], dense])
    hz = np.concatenate([found[keep], near])
    order = np.argsort(fines)
    band_ends = (float(found[0]), float(found[-1]))
    return (band, fines[order], hz[order], band_ends,
            divider_timing(waves, edges, where["vdd"]) | {"fine_settle_s": float(settle)})


def divider_timing(waves, edges, vdd):
    """div and ld delays and high times, medians over the cycles after the mmd's release."""
    time_axis = waves["time"]
    div = timing.crossings(time_axis, waves["v(div)"], vdd / 2, "rise")
    div = div[div > MMD_RELEASE + 2e-9]
    if div.size < 4:
        raise FitError(f"{div.size} div edges in the fine run: the mmd did not count")
    _, delay = timing.launching_edges(edges, div)
    ld = timing.crossings(time_axis, waves["v(ld)"], vdd / 2, "rise")
    strobes, missing = timing.strobe_delays(div, ld)
    if missing or strobes.size == 0:
        raise FitError(f"{missing} divider cycles without exactly one ld edge")
    window = time_axis > div[0] - 1e-9
    div_high, _ = timing.pulse_widths(time_axis[window], waves["v(div)"][window], vdd / 2)
    ld_high, _ = timing.pulse_widths(time_axis[window], waves["v(ld)"][window], vdd / 2)
    return {"div_delay_s": float(np.median(delay)), "ld_delay_s": float(np.median(strobes)),
            "div_width_s": float(np.median(div_high)), "ld_width_s": float(np.median(ld_high))}


def channel_word(fines, found, target):
    """15-bit fine word and local gain (ppm a 10-bit code) at the channel, log f linear between samples."""
    fines, found = np.asarray(fines, float), np.asarray(found, float)
    if fines.size < 2 or fines.shape != found.shape or np.any(np.diff(fines) <= 0):
        raise MeasureError("the fine codes must rise, two or more")
    if np.any(np.diff(found) <= 0):
        raise MeasureError(f"the DCO frequency does not rise with fine code: {found}")
    if not found[0] <= target <= found[-1]:
        raise MeasureError(f"{target / 1e6:.3f} MHz lies outside {found[0] / 1e6:.3f}..{found[-1] / 1e6:.3f} MHz")
    upper = int(np.clip(np.searchsorted(found, target), 1, found.size - 1))
    lower = upper - 1
    span = math.log(found[upper] / found[lower])
    code = fines[lower] + math.log(target / found[lower]) / span * (fines[upper] - fines[lower])
    slope = span / (fines[upper] - fines[lower]) * 1e6
    return int(round(code * 32)), slope


def dco_table(fits):
    """Frequency of each 10-bit code in the channel's band, linear in log f between samples and past the ends."""
    fines = np.asarray(fits["fine_codes"], float)
    found = np.log(np.asarray(fits["fine_hz"], float))
    if fines.size < 2 or np.any(np.diff(fines) <= 0) or np.any(np.diff(found) <= 0):
        raise MeasureError("the fine table must rise in code and frequency")
    inside = np.interp(np.arange(1024), fines, found)
    low_slope = (found[1] - found[0]) / (fines[1] - fines[0])
    high_slope = (found[-1] - found[-2]) / (fines[-1] - fines[-2])
    codes = np.arange(1024)
    inside = np.where(codes < fines[0], found[0] + low_slope * (codes - fines[0]), inside)
    return np.exp(np.where(codes > fines[-1], found[-1] + high_slope * (codes - fines[-1]), inside))


# ---------------------------------------------------------------- delay lines
def call_with(function, **offered):
    """Call function with the offered keywords that it accepts."""
    accepted = inspect.signature(function).parameters
    return function(**{key: value for key, value in offered.items() if key in accepted})


def lines(where, folder, period, log):
    result = call_with(dline.calibrate, where=where, period=period, period_s=period, folder=Path(folder) / "lines",
                       log=log, finals=LINE_FINALS, detector=False)
    found = {"trim_f": int(result["trim_f"]), "trim_r": int(result["trim_r"]),
             "tap_f_s": [float(value) for value in result["tap_f_s"]],
             "tap_r_s": [float(value) for value in result["tap_r_s"]]}
    if len(found["tap_f_s"]) != dline.FB_TAPS or len(found["tap_r_s"]) != dline.REF_TAPS:
        raise FitError("the calibration returned the wrong number of taps")
    found["tau_f_s"] = float(result.get("tau_f_s", dline.unit_delay(found["tap_f_s"])))
    found["tau_r_s"] = float(result.get("tau_r_s", dline.unit_delay(found["tap_r_s"])))

    # Tap 0 of each line through its multiplexer, from the pins, and the pins' skew. The calibration
    # drives fb from a kit buffer whose source leads the reference source by KIT_DELAY, so the skew
    # for sources that switch together is the measured one plus that lead.
    measured = result.get("measured", {})
    if not {"skew", "fb", "ref"} <= set(measured) or 0 not in measured["fb"] or 0 not in measured["ref"]:
        raise FitError("the calibration gives no run through the multiplexers on tap 0")
    found["fb_path_s"] = float(measured["fb"][0])
    found["ref_path_s"] = float(measured["ref"][0])
    found["pin_skew_s"] = float(measured["skew"]) + dline.KIT_DELAY
    found["lead_s"] = -(float(measured["skew"]) + found["fb_path_s"] - found["ref_path_s"])
    if "trim_table" in result:
        found["trim_table"] = result["trim_table"]
    return found


def tap_delay(fits, line, tap):
    """Delay from a line's input pin to its output through the multiplexer, at one tap.

    The taps' differences come from the calibration and tap 0's path from its run through the
    multiplexers, so paths that differ from tap 0's are counted as equal.
    """
    taps = fits["tap_f_s"] if line == "fb" else fits["tap_r_s"]
    path = fits["fb_path_s"] if line == "fb" else fits["ref_path_s"]
    if not 0 <= tap < len(taps):
        raise FitError(f"{line} line has no tap {tap}")
    return path + taps[tap] - taps[0]


def trim_table(where, folder):
    """Unit delay of both lines at sampled trim codes, both lines set alike, from tap probes."""
    taus_f, taus_r = [], []
    for code in TRIM_SAMPLES:
        taps = dline.probe(where, code, code, Path(folder) / "trims", f"trim_{code}")
        taus_f.append(dline.unit_delay(taps["fb"]))
        taus_r.append(dline.unit_delay(taps["ref"]))
    return {"trim": list(TRIM_SAMPLES), "tau_f_s": taus_f, "tau_r_s": taus_r}


def detector(where, folder, found, log, decide=dline.decide):
    """Detector offset by bisection through the block, both lines on tap 0.

    The bisection starts at zero and runs an end of the span only when the bracket reaches it, so
    an offset inside the span costs three decisions where a check of both ends first costs five.
    The bracket and the offset are those of the bisection that checks the ends first.
    """
    folder = Path(folder) / "detector"
    runs = []

    def decision(asked):
        result = decide(where, found["trim_r"], found["trim_f"], folder, f"detector_{len(runs)}", found["lead_s"],
                        asked)
        runs.append(result)
        log(f"  detector: fb_d {result['delta'] * 1e12:+.2f} ps after ref_d, {'early' if result['early'] else 'late'}")
        return result

    low, high = None, None
    low_asked, high_asked = -DETECTOR_SPAN, DETECTOR_SPAN
    while high_asked - low_asked > DETECTOR_RESOLUTION:
        asked = (low_asked + high_asked) / 2
        result = decision(asked)
        if result["early"]:
            low, low_asked = result, asked
        else:
            high, high_asked = result, asked

    # ends of the span, where the bracket reached them
    if low is None:
        low = decision(-DETECTOR_SPAN)
    if high is None:
        high = decision(DETECTOR_SPAN)
    if not low["early"] or high["early"]:
        raise FitError(f"the decision does not turn within +-{DETECTOR_SPAN * 1e12:.0f} ps")
    return float((low["delta"] + high["delta"]) / 2)


def saff_ramp(where, folder, found):
    """Slope (V/s) of the detector's data ramp at mid-rail, from one edge through the block."""
    node = "xsa.inp"
    waves = dline.simulate(where, found["trim_r"], found["trim_f"], [(0, 0, found["lead_s"])],
                           Path(folder) / "ramp", "ramp", "block", (node,), dline.START + dline.PROBE_SPAN)
    level = where["vdd"] / 2
    rises = timing.crossings(waves["time"], waves[node], level, "rise")
    rises = rises[rises > dline.START]
    if rises.size == 0:
        raise FitError("the detector's data ramp never rose")
    index = int(np.searchsorted(waves["time"], rises[0]))
    span = slice(max(index - 2, 0), index + 2)
    slope = np.polyfit(waves["time"][span], waves[node][span], 1)[0]
    if slope <= 0:
        raise FitError("the detector's data ramp does not rise at mid-rail")
    return float(slope)


def thermal_jitter(capacitance, slope, temperature_c):
    """rms time error of an edge of the given slope (V/s) from kT/C noise on its node."""
    if capacitance <= 0 or slope <= 0:
        raise MeasureError("capacitance and slope must be positive")
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance) / slope


# ---------------------------------------------------------------- all fits
def channel_hz(nint, nfrac):
    return (nint + nfrac / 65536) * F_REF


def publish(future, function, *arguments):
    """Run function and hand its result, or its failure, to a lane that waits on future."""
    try:
        value = function(*arguments)
    except BaseException as error:
        future.set_exception(error)
        raise
    future.set_result(value)
    return value


def dco_part(where, nint, nfrac, folder, bands=None):
    """The channel's band and fine table and the mmd's timing, the band chosen near the probe's.

    bands is probe_bands()'s result, run here when it is not given. bands_hz holds the probe's
    estimate of every band, with the bands measured for the choice and the channel's band (from its
    own spread run) replaced by their measured ends.
    """
    folder = Path(folder)
    target = channel_hz(nint, nfrac)
    bounds, low, high = bands if bands is not None else probe_bands(where, folder / "probe")
    chosen, measured = measured_band(where, folder / "bands", bounds, low, high, target)
    band, fines, found, ends, divider = fine_sweep(where, folder / "fine", chosen, nint + (1 if nfrac else 0),
                                                   target)
    word, kdco = channel_word(fines, found, target)
    low, high = np.array(low, float), np.array(high, float)
    for near, (slow, fast) in measured.items():
        low[near], high[near] = slow, fast
    low[band], high[band] = ends
    notes = [f"band: nearest its middle code among bands {min(measured)} to {max(measured)} around the probe "
             f"envelope's choice, measured at fine 0 and 1023 (band {chosen}), "
             f"{'kept' if band == chosen else 'moved'} after its spread run",
             f"bands_hz: estimate, 1/f linear in band between the probe's four corner codes, except bands "
             f"{min(measured)} to {max(measured)}, measured at fine 0 and 1023, and the channel's band, whose ends "
             "come from its spread run"]
    return {"band": int(band), "fine_codes": [int(code) for code in fines], "fine_hz": [float(f) for f in found],
            "kdco_ppm": float(kdco), "preset_fine15": int(word),
            "bands_hz": [[float(a), float(b)] for a, b in zip(low, high)], "notes": notes, **divider}


def line_part(where, nint, nfrac, folder, log=print):
    """Calibrated trims, taps and pin skew of both lines."""
    folder = Path(folder)
    found = lines(where, folder, 1 / channel_hz(nint, nfrac), log)
    if "trim_table" not in found:
        found["trim_table"] = trim_table(where, folder)
        found["notes"] = ["trim_table: unit delays read at the taps inside the block, both trims set to each code"]
    return found


def detector_part(where, folder, lines_found, log=print):
    """The detector's offset at the calibrated trims."""
    return {"saff_offset_s": detector(where, folder, lines_found, log)}


def ramp_part(where, folder, lines_found):
    """The slope of the detector's data ramp at the calibrated trims."""
    return {"saff_slope": saff_ramp(where, folder, lines_found)}


def noise_part(where, dco_found, folder, bounds):
    """DCO phase noise at the channel's codes; bounds is the probe's envelope of the channel's band."""
    return call_with(dco_noise.estimate, where=where, band=dco_found["band"], fine10=dco_found["preset_fine15"] >> 5,
                     folder=Path(folder) / "dco_noise", bounds=bounds)


def assemble(where, nint, nfrac, folder, dco_found, lines_found, noise, minutes):
    """The fits dictionary from its parts, written as fits.json in folder.

    noise is None where the bench fits no DCO noise. minutes: {step: minutes} of the fits.
    """
    netlist = where["netlist"]
    temperature = where["temp"]
    vdd = where["vdd"]

    # Devices are silent in transient, so both noise figures are kT/C estimates on the drawn wire load.
    saff_node = wire_capacitance(netlist, "cancel_saff", "inp")
    element_node = wire_capacitance(netlist, "cancel_element", "out")
    fits = {
        "corner":        where["name"],
        "f_ref_hz":      F_REF,
        "nint":          int(nint),
        "nfrac":         int(nfrac),
        **{key: value for key, value in dco_found.items() if key != "notes"},
        "trim_f":        int(lines_found["trim_f"]),
        "trim_r":        int(lines_found["trim_r"]),
        "tau_f_s":       lines_found["tau_f_s"],
        "tau_r_s":       lines_found["tau_r_s"],
        "trim_table":    lines_found["trim_table"],
        "tap_f_s":       lines_found["tap_f_s"],
        "tap_r_s":       lines_found["tap_r_s"],
        "pin_skew_s":    lines_found["pin_skew_s"],
        "fb_path_s":     lines_found["fb_path_s"],
        "ref_path_s":    lines_found["ref_path_s"],
        "saff_offset_s": float(lines_found["saff_offset_s"]),
        "saff_sigma_s":  math.sqrt(2) * thermal_jitter(saff_node, lines_found["saff_slope"], temperature),
        "line_jitter_s": thermal_jitter(element_node, vdd / (2 * lines_found["tau_f_s"]), temperature),
    }
    notes = list(lines_found.get("notes", [])) + list(dco_found.get("notes", [])) + [
        "saff_sigma_s: estimate, kT/C of the drawn wire on each detector input ramp, both inputs, over "
        "the simulated slope of that ramp at mid-rail; the latch's own device noise is not included",
        "line_jitter_s: estimate, kT/C of the drawn wire on a delay element's output over a ramp of vdd/2 "
        "in one fb unit delay",
        "fine_hz: bias and ring settled first with the DCO filter shorted, windows of "
        f"{SPREAD_CYCLES} cycles over the DAC and {FINE_CYCLES} cycles at the three codes around the channel, "
        f"{FINE_STEP * 1e12:.0f} ps step limit as in the transistor run",
        "fine_settle_s: delay of a step that loses the phase the DAC's settling loses, mean of both code steps "
        "around the channel, none where the DAC overshoots",
        "div_delay_s: from the last DCO edge before div rises (launching edge), mmd at a fixed modulus",
    ]
    if noise is None:
        notes.append("dco_noise: not fitted, because no figure of this bench reads it")
    else:
        fits["dco_noise"] = noise
    fits["notes"] = notes
    fits["fit_minutes"] = float(sum(minutes.values()))
    fits["fit_step_minutes"] = {name: float(value) for name, value in minutes.items()}
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "fits.json").write_text(json.dumps(fits, indent=1) + "\n")
    return fits


def timed(minutes, name, function, *arguments):
    """function(*arguments), its minutes kept in minutes[name]."""
    begun = time.monotonic()
    value = function(*arguments)
    minutes[name] = (time.monotonic() - begun) / 60
    return value


def measure(where, nint, nfrac, folder, log=print):
    """The corner's fits for the loop model, also written as fits.json in folder.

    Two lanes run side by side: the probe, the channel's fine table, the mmd, the phase noise and the
    detector's ramp; the delay lines, the detector's offset, then the tuning map from the probe's
    envelope.
    """
    folder = Path(folder)
    minutes = {}
    bands_ready, lines_ready = Future(), Future()

    def dco_lane():
        bands = publish(bands_ready, timed, minutes, "fit_probe_minutes", probe_bands, where, folder / "probe")
        found = timed(minutes, "fit_dco_minutes", dco_part, where, nint, nfrac, folder, bands)
        noise = timed(minutes, "fit_noise_minutes", noise_part, where, found, folder, bands[0][found["band"]])
        ramp = timed(minutes, "fit_ramp_minutes", ramp_part, where, folder, lines_ready.result())
        return found, noise, ramp

    def line_lane():
        found = publish(lines_ready, timed, minutes, "fit_line_minutes", line_part, where, nint, nfrac, folder, log)
        found = found | timed(minutes, "fit_detector_minutes", detector_part, where, folder, found, log)
        bounds = bands_ready.result()[0]
        return found, timed(minutes, "fit_map_minutes", tuning_map, where, folder / "map", bounds)

    with ThreadPoolExecutor(max_workers=2) as pool:
        dco_job, line_job = pool.submit(dco_lane), pool.submit(line_lane)
        failures = [str(job.exception()) for job in (dco_job, line_job) if job.exception() is not None]
    if failures:
        raise FitError("; ".join(failures))
    dco_found, noise, ramp = dco_job.result()
    lines_found, (low, high) = line_job.result()
    lines_found = lines_found | ramp
    dco_found["bands_hz"] = [[float(a), float(b)] for a, b in zip(low, high)]
    dco_found["notes"] = [note for note in dco_found["notes"] if not note.startswith("bands_hz:")] + [
        f"bands_hz: one window of {MAP_PERIODS} cycles a code, {MAP_STEPS} steps a cycle at the fastest code"]
    return assemble(where, nint, nfrac, folder, dco_found, lines_found, noise, minutes)
