# ----------------------------------------------------------------------------
# dco.py  DCO frequency sweeps and code presets
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from boxtick import measure, spice
from boxtick.measure import MeasureError

BANDS      = 64
FINE_MAX   = 1023

# Each sweep first runs the four corner codes, then sets every band's frequency envelope from them
# (1/f is near linear in band), so that each deck's time step and each window follow the band.
MARGIN     = 0.06        # envelope around the probed frequencies
STEPS      = 50          # time steps a cycle at the top of the envelope
PERIODS    = 2.0         # cycles in a window at the bottom of the envelope
SETTLE     = 2.5e-9      # after a code change, before the first counted edge
START      = 10e-9       # ring start-up before the first window
GROUPS     = tuple((low, low + 8) for low in range(0, 64, 8))
EDGES      = 2           # fewest rising edges that make a measure
PROBE      = ((0, 0), (0, 1023), (63, 0), (63, 1023))
PROBE_LOW  = (300e6, 150e6)   # probe windows hold PERIODS cycles at these, band 0 and band 63
PROBE_HIGH = 2.0e9       # and STEPS time steps a cycle at this one
FINE_PERIODS = 16        # windows of the fine-code measures
FINE_SETTLE  = 6e-9

CODE_EDGE  = 100e-12
CODE_LOAD  = 19e-15      # logic output wire, floor plan
OUT_LOAD   = 63e-15      # mmd 18, prescaler 25 and outbuf 6 fF of input, and 14 fF of route
BIAS_WIRE  = 5e-15


def envelope(probe):
    """{band: (lowest, highest)} frequency in Hz from f at the PROBE codes, MARGIN either side."""
    slow0, fast0, slow63, fast63 = probe
    table = {}
    for band in range(BANDS):
        share = band / (BANDS - 1)
        low = 1 / ((1 - share) / slow0 + share / slow63)
        high = 1 / ((1 - share) / fast0 + share / fast63)
        table[band] = (low * (1 - MARGIN), high * (1 + MARGIN))
    return table


# ---------------------------------------------------------------- waveform measures
def window_frequency(edges, start, stop, fewest=EDGES):
    """Mean frequency over the rising edges in [start, stop]."""
    inside = measure.edges_within(edges, start, stop)
    if inside.size < fewest:
        raise MeasureError(f"{inside.size} rising edges in {start * 1e9:.1f}..{stop * 1e9:.1f} ns, "
                           f"{fewest} needed: the DCO stopped or ran below its envelope")
    return measure.mean_frequency(inside)


def read_wave(path):
    """Time and one signal from a file that wrdata wrote with wr_singlescale and no header."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise MeasureError(f"{path} holds {table.shape} values, not two columns")
    return table[:, 0], table[:, 1]


# ---------------------------------------------------------------- sweep deck
def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def bench_lines(where):
    """Supplies, bias, DCO and its load: the part of a deck that every DCO run shares."""
    return [spice.preamble(where).rstrip(),
            "",
            "*---- supplies, one for the dco and one for the bias",
            "Vdd    vdd    0      {vdd}",
            "Vddb   vddb   0      {vdd}",
            "Ren    vddb   en     1k",
            "",
            "*---- bias and dco",
            "Xbias  vddb 0 en nbias pbias iref_dl bias",
            f"Cwn    nbias  0  {BIAS_WIRE}",
            f"Cwp    pbias  0  {BIAS_WIRE}",
            "XMdl   iref_dl iref_dl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "Xdco   vdd 0 nbias pbias " + " ".join(f"b{bit}" for bit in reversed(range(6))) + " "
            + " ".join(f"f{bit}" for bit in reversed(range(10))) + " out dco",
            f"Cout   out    0  {OUT_LOAD}"]


def deck(where, codes, windows, step):
    """One transient that steps the DCO through codes, a window each, 1 kohm from each code source."""
    begins = START + np.concatenate(([0.0], np.cumsum(windows)))
    stop = begins[-1]
    text = [f"* dco sweep, {len(codes)} codes"] + bench_lines(where) + ["", "*---- codes"]
    for name, width, column in (("b", 6, 0), ("f", 10, 1)):
        levels = np.array([bits(code[column], width) for code in codes])
        for bit in range(width):
            points = [f"0 {{vdd*{levels[0, bit]}}}"]
            for index in range(1, len(codes)):
                begin = begins[index]
                points += [f"{begin:.6e} {{vdd*{levels[index - 1, bit]}}}",
                           f"{begin + CODE_EDGE:.6e} {{vdd*{levels[index, bit]}}}"]
            text += [f"V{name}{bit}    s{name}{bit}  0  pwl(" + " ".join(points) + ")",
                     f"R{name}{bit}    s{name}{bit}  {name}{bit}  1k",
                     f"C{name}{bit}    {name}{bit}  0  {CODE_LOAD}"]
    text += ["",
             "* The ring starts from its balanced operating point: hold one node low to kick it.",
             ".ic v(xdco.n1)=0",
             ".option method=trap",
             f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             f".meas tran idd_dco avg i(Vdd) from={START:.4e} to={stop:.4e}",
             f".meas tran idd_bias avg i(Vddb) from={START:.4e} to={stop:.4e}",
             ".control",
             "set wr_singlescale",
             "run",
             "wrdata out.txt v(out)",
             ".endc",
             ".end"]
    return "\n".join(text) + "\n"


def run_deck(where, codes, limits, folder, name, periods=PERIODS, settle=SETTLE):
    """Frequencies of codes run in one deck, each within its (lowest, highest), and the mean supply currents."""
    windows = np.array([settle + periods / low for low, _ in limits])
    step = 1 / (STEPS * max(high for _, high in limits))
    log = spice.run(deck(where, codes, windows, step), folder, name)
    time, out = read_wave(Path(folder) / "out.txt")
    edges = measure.crossings(time, out, where["vdd"] / 2)
    begins = START + np.concatenate(([0.0], np.cumsum(windows)))
    found = []
    for index, ((band, fine), (low, high)) in enumerate(zip(codes, limits)):
        frequency = window_frequency(edges, begins[index] + settle, begins[index + 1])
        if not low <= frequency <= high:
            raise MeasureError(f"f({band}, {fine}) = {frequency / 1e6:.1f} MHz is outside the envelope "
                               f"{low / 1e6:.0f}..{high / 1e6:.0f} MHz that sets the time step and window")
        found.append(frequency)
    currents = spice.measures(log)
    return found, {key: -currents[key] for key in ("idd_dco", "idd_bias") if key in currents}


def probe(where, folder, name="dco"):
    """f at the PROBE codes, for envelope()."""
    limits = [(PROBE_LOW[band > 0], PROBE_HIGH) for band, _ in PROBE]
    found, _ = run_deck(where, list(PROBE), limits, Path(folder) / f"{name}_probe", f"{name}_probe")
    return np.array(found)


def frequencies(where, codes, folder, name="dco", bounds=None, periods=PERIODS, settle=SETTLE):
    """f(band, fine) in Hz for each (band, fine) in codes, the mean supply currents of each deck, and bounds.

    where is a corner as boxtick.spice.corner() gives it; its netlist must hold the bias and dco cells.
    Codes are run in the order given, one deck for each group of bands, in subfolders of folder.
    bounds is an envelope() to reuse; without it a probe run makes one. Each window counts at least
    periods cycles after settle seconds; longer windows give a finer measure.
    """
    codes = [(int(band), int(fine)) for band, fine in codes]
    if not codes:
        raise ValueError("no codes")
    for band, fine in codes:
        if not (0 <= band < BANDS and 0 <= fine <= FINE_MAX):
            raise ValueError(f"code ({band}, {fine}) out of range")
    bounds = bounds or envelope(probe(where, folder, name))
    result, currents = [None] * len(codes), []
    for low, high in GROUPS:
        members = [index for index, (band, _) in enumerate(codes) if low <= band < high]
        if not members:
            continue
        found, current = run_deck(where, [codes[index] for index in members],
                                  [bounds[codes[index][0]] for index in members],
                                  Path(folder) / f"{name}_bands{low}", f"{name}_bands{low}", periods, settle)
        for index, frequency in zip(members, found):
            result[index] = frequency
        currents.append(current)
    return np.array(result), currents, bounds


def step_settling(edges, steps, slot, tolerance=0.1, floor=50e-6):
    """Settling of the period after each code step, from rising edges and the step times.

    The settled period of a step is the mean of the last five in its slot (slot seconds long).
    For each step after the first this returns (settle, overshoot): the time from the step to the
    end of the last period that misses the settled one by more than tolerance of the step (or
    floor of the period, whichever is larger), and the furthest that any period lies outside the
    span from the old settled period to the new one, in units of the step.
    """
    edges = np.asarray(edges, float)
    result, before = [], None
    for start in steps:
        inside = edges[(edges >= start) & (edges < start + slot)]
        if inside.size < 8:
            raise MeasureError(f"{inside.size} rising edges in the {slot * 1e9:.0f} ns after {start * 1e9:.1f} ns")
        periods = np.diff(inside)
        settled = periods[-5:].mean()
        if before is not None:
            size = abs(settled - before)
            if size == 0:
                raise MeasureError(f"the code step at {start * 1e9:.1f} ns left the period unchanged")
            late = np.nonzero(np.abs(periods - settled) > max(tolerance * size, floor * settled))[0]
            settle = inside[late[-1] + 1] - start if late.size else 0.0
            low, high = min(before, settled), max(before, settled)
            outside = np.maximum(periods - high, low - periods).max()
            result.append((settle, max(outside, 0.0) / size))
        before = settled
    return result


# ---------------------------------------------------------------- presets
def fine_code(target, low, high):
    """Fine code that puts target between f(fine 0) = low and f(fine max) = high, log-linear in code."""
    return FINE_MAX * np.log(target / low) / np.log(high / low)


def choose_band(target, low, high):
    """The band whose fine range holds target nearest its middle code, from f(b, 0) and f(b, max)."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    inside = [band for band in range(len(low)) if low[band] <= target <= high[band]]
    if not inside:
        raise MeasureError(f"{target / 1e6:.1f} MHz lies in no band "
                           f"({low.min() / 1e6:.1f}..{high.max() / 1e6:.1f} MHz)")
    return min(inside, key=lambda band: abs(fine_code(target, low[band], high[band]) - FINE_MAX / 2))


def preset(where, target, folder, name="preset"):
    """(band, fine, f) for a target in Hz: the band that holds it nearest mid code, and the nearest fine code."""
    codes = [(band, fine) for band in range(BANDS) for fine in (0, FINE_MAX)]
    found, _, bounds = frequencies(where, codes, Path(folder), f"{name}_sweep")
    band = choose_band(target, found[0::2], found[1::2])
    fine = int(round(fine_code(target, found[2 * band], found[2 * band + 1])))
    for attempt in range(4):
        span = (max(0, fine - 16), min(FINE_MAX, fine + 16))
        near, _, _ = frequencies(where, [(band, span[0]), (band, span[1])], Path(folder), f"{name}_fine{attempt}",
                                 bounds, FINE_PERIODS, FINE_SETTLE)
        if near[1] <= near[0]:
            raise MeasureError(f"band {band}: fine codes {span} do not raise the frequency")
        fine = int(np.clip(round(span[0] + (target - near[0]) * (span[1] - span[0]) / (near[1] - near[0])),
                           0, FINE_MAX))
        if span[0] <= fine <= span[1]:
            break
    final, _, _ = frequencies(where, [(band, fine)], Path(folder), f"{name}_final", bounds, FINE_PERIODS,
                              FINE_SETTLE)
    return band, fine, float(final[0])
