# ----------------------------------------------------------------------------
# dco.py  DCO frequency sweeps and code presets
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from boxtick import measure, spice
from boxtick.measure import MeasureError

BANDS      = 64
FINE_MAX   = 1023

# Each sweep first runs the four corner codes, then sets every band's frequency envelope from them
# (1/f is near linear in band), so that the deck's time step and each window follow the band.
MARGIN     = 0.06        # envelope around the probed frequencies
STEPS      = 50          # time steps a cycle at the top of the envelope
PERIODS    = 2.0         # cycles in a window at the bottom of the envelope
SETTLE     = 2.5e-9      # after a code change, before the first counted edge
START      = 10e-9       # ring start-up before the first window
EDGES      = 2           # fewest rising edges that make a measure
PROBE      = ((0, 0), (0, 1023), (63, 0), (63, 1023))
PROBE_LOW  = (300e6, 150e6)   # probe windows hold PERIODS cycles at these, band 0 and band 63
PROBE_HIGH = 2.0e9       # and STEPS time steps a cycle at this one
FINE_PERIODS = 16        # windows of the fine-code measures
FINE_SETTLE  = 6e-9
# The starve chain (vf, vn, vp) holds several pF of mirror gates, so a fine code change settles
# far slower than a band change. A full-scale step at ss and -40 C was still 1.7 % short after
# 12 ns, which read band 56 faster than band 57.
FINE_CHANGE_SETTLE = 30e-9
# A band change of one or two bits is within 160 ppm of its final frequency 1 ns later, while
# one of three to six bits takes about SETTLE (band 32 read 0.3 % fast after 1 ns at tt).
SMALL_FLIP   = 2
SMALL_SETTLE = 1.0e-9

# Frequencies are read on a ring node. Its edges take a few time steps even at 12 steps a cycle,
# so their crossings interpolate to a small share of a step, where the output's sharp edge does not.
RING_NODE  = "xdco.n1"

CODE_EDGE  = 100e-12
CODE_LOAD  = 19e-15      # logic output wire, floor plan
OUT_LOAD   = 63e-15      # mmd 18, prescaler 25 and outbuf 6 fF of input, and 14 fF of route
BIAS_WIRE  = 5e-15


def envelope(probe):
    """{band: (lowest, highest)} frequency in Hz from f at the PROBE codes, MARGIN either side."""
    probe = np.asarray(probe, dtype=float)
    if probe.shape != (len(PROBE),) or not np.all(np.isfinite(probe)) or np.any(probe <= 0):
        raise MeasureError(f"the probe gave {probe}, not {len(PROBE)} positive frequencies")
    slow0, fast0, slow63, fast63 = probe
    if fast0 <= slow0 or fast63 <= slow63:
        raise MeasureError("the probe's fine code max is not faster than fine code 0")
    table = {}
    for band in range(BANDS):
        share = band / (BANDS - 1)
        low = 1 / ((1 - share) / slow0 + share / slow63)
        high = 1 / ((1 - share) / fast0 + share / fast63)
        table[band] = (low * (1 - MARGIN), high * (1 + MARGIN))
    return table


# ---------------------------------------------------------------- sweep deck
def bits(value, width):
    return [(int(value) >> bit) & 1 for bit in range(width)]


def bench_lines(where, fast=True):
    """Supplies, bias, DCO and its load: the part of a deck that every DCO run shares.

    With fast set the bias filter is shorted. Its resistors carry no current, so the frequencies
    match those with fast low, and the bias settles in nanoseconds.
    """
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
            + " ".join(f"f{bit}" for bit in reversed(range(10))) + " out fast dco",
            f"Cout   out    0  {OUT_LOAD}",
            f"Rfast  {'vdd' if fast else '0'}    fast   1k",
            f"Cfast  fast   0      {CODE_LOAD}"]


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
             spice.TRAN_OPTIONS,
             f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             "",
             "* Measures stay in the control block, because .meas cards beside it run the transient twice.",
             ".control",
             "set wr_singlescale",
             "run",
             f"meas tran idd_dco avg i(Vdd) from={START:.4e} to={stop:.4e}",
             f"meas tran idd_bias avg i(Vddb) from={START:.4e} to={stop:.4e}",
             f"wrdata out.txt v({RING_NODE})",
             ".endc",
             ".end"]
    return "\n".join(text) + "\n"


def settles(codes, settle):
    """Settling time before each window: FINE_CHANGE_SETTLE after a fine change, settle after a band
    change, and at most SMALL_SETTLE after one that flips SMALL_FLIP band bits or fewer."""
    waits = []
    for index, (band, fine) in enumerate(codes):
        if index == 0:
            waits.append(settle)
        elif fine != codes[index - 1][1]:
            waits.append(max(settle, FINE_CHANGE_SETTLE))
        elif bin(band ^ codes[index - 1][0]).count("1") <= SMALL_FLIP:
            waits.append(min(settle, SMALL_SETTLE))
        else:
            waits.append(settle)
    return np.array(waits)


def run_deck(where, codes, limits, folder, name, periods=PERIODS, settle=SETTLE, steps=STEPS):
    """Frequencies of codes run in one deck, each within its (lowest, highest), and the mean supply currents."""
    waits = settles(codes, settle)
    windows = np.array([wait + periods / low for wait, (low, _) in zip(waits, limits)])
    step = 1 / (steps * max(high for _, high in limits))
    log = spice.run(deck(where, codes, windows, step), folder, name)
    waves = spice.read_wrdata(Path(folder) / "out.txt", ["ring"])
    edges = measure.crossings(waves["time"], waves["ring"], where["vdd"] / 2)
    begins = START + np.concatenate(([0.0], np.cumsum(windows)))
    found = []
    for index, ((band, fine), (low, high)) in enumerate(zip(codes, limits)):
        try:
            frequency = measure.window_frequency(edges, begins[index] + waits[index], begins[index + 1], EDGES)
        except MeasureError as error:
            raise MeasureError(f"f({band}, {fine}): {error}: the DCO stopped or ran below its envelope") from None
        if not low <= frequency <= high:
            raise MeasureError(f"f({band}, {fine}) = {frequency / 1e6:.1f} MHz is outside the envelope "
                               f"{low / 1e6:.0f}..{high / 1e6:.0f} MHz that sets the time step and window")
        found.append(frequency)
    return found, supply_currents(log)


def supply_currents(log):
    """Mean currents drawn from the dco and bias supplies, from a sweep deck's log."""
    found = spice.measures(log)
    missing = [key for key in ("idd_dco", "idd_bias") if key not in found]
    if missing or re.search(r"(?im)^\s*meas\b.*failed", log):
        raise MeasureError(f"the sweep deck's supply measures failed ({', '.join(missing) or 'failed line'})")
    return {key: -found[key] for key in ("idd_dco", "idd_bias")}


def probe(where, folder, name="dco", steps=STEPS):
    """f at the PROBE codes, for envelope()."""
    order = sorted(PROBE, key=lambda code: (code[1], code[0] if code[1] == 0 else -code[0]))
    limits = [(PROBE_LOW[band > 0], PROBE_HIGH) for band, _ in order]
    found, _ = run_deck(where, order, limits, Path(folder) / f"{name}_probe", f"{name}_probe", steps=steps)
    return np.array([found[order.index(code)] for code in PROBE])


def frequencies(where, codes, folder, name="dco", bounds=None, periods=PERIODS, settle=SETTLE, steps=STEPS):
    """f(band, fine) in Hz for each (band, fine) in codes, the mean supply currents, and bounds.

    where is a corner as boxtick.spice.corner() gives it; its netlist must hold the bias and dco cells.
    Codes are run in the order given, in one deck in the subfolder NAME_sweep of folder, so that
    an order with few fine changes saves their long settling. bounds is an envelope() to reuse;
    without it a probe run makes one. Each window counts at least periods cycles after settle
    seconds; longer windows give a finer measure. steps sets the time steps a cycle at the top
    of the envelope of every code in the deck.
    """
    codes = [(int(band), int(fine)) for band, fine in codes]
    if not codes:
        raise ValueError("no codes")
    for band, fine in codes:
        if not (0 <= band < BANDS and 0 <= fine <= FINE_MAX):
            raise ValueError(f"code ({band}, {fine}) out of range")
    bounds = bounds or envelope(probe(where, folder, name, steps))
    found, currents = run_deck(where, codes, [bounds[band] for band, _ in codes],
                               Path(folder) / f"{name}_sweep", f"{name}_sweep", periods, settle, steps)
    return np.array(found), [currents], bounds


# ---------------------------------------------------------------- band figures
def band_figures(low, high):
    """Range, overlap and step figures from f(band, 0) and f(band, max), band 0 the fastest.

    Overlap is the share of a band's span that the next, slower band reaches. The band step is
    the larger of the two frequency ratios between neighbours, at fine 0 and at fine max.
    """
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasureError(f"band frequencies of shapes {low.shape} and {high.shape}")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(low > 0)):
        raise MeasureError("a band frequency is not a positive number")
    if np.any(high <= low):
        raise MeasureError(f"fine code max is not faster than fine code 0 in band {int(np.argmax(high <= low))}")
    slower = (low[1:] < low[:-1]) & (high[1:] < high[:-1])
    if not np.all(slower):
        raise MeasureError(f"band {int(np.argmin(slower)) + 1} is not slower than band {int(np.argmin(slower))}, "
                           "so the bank is not monotonic")

    overlap = (high[1:] - low[:-1]) / (high[:-1] - low[:-1]) * 100
    steps = np.maximum(low[:-1] / low[1:], high[:-1] / high[1:]) * 100 - 100
    ranges = (high / low - 1) * 100
    return {
        "fmin_mhz":          low.min() / 1e6,
        "fmax_mhz":          high.max() / 1e6,
        "overlap_pct":       overlap.min(),
        "fine_range_pct":    ranges.min(),
        "band_step_max_pct": steps.max(),
        "band_step_min_pct": steps.min(),
    }


def fine_step_ppm(lower, upper, codes):
    """Mean fine step in ppm of frequency, from f at two fine codes that lie codes apart."""
    if codes <= 0 or not 0 < lower < upper:
        raise MeasureError(f"no fine step from {lower:.6g} to {upper:.6g} Hz over {codes} codes")
    return (upper / lower - 1) / codes * 1e6


# ---------------------------------------------------------------- presets
def fine_code(target, low, high):
    """Fine code that puts target between f(fine 0) = low and f(fine max) = high, log-linear in code."""
    if not 0 < low < high:
        raise MeasureError(f"the fine range {low:.6g} to {high:.6g} Hz does not rise")
    return FINE_MAX * np.log(target / low) / np.log(high / low)


def choose_band(target, low, high):
    """The band whose fine range holds target nearest its middle code, from f(b, 0) and f(b, max)."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.ndim != 1 or low.shape != high.shape or low.size == 0:
        raise MeasureError(f"band frequencies of shapes {low.shape} and {high.shape}")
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


# ---------------------------------------------------------------- DAC steps
SPAN = 32                # codes either side of a carry that set its local lsb


def carry_codes():
    """The fine codes that carry_steps needs: both sides of every carry into bit 4 or above, and the ends."""
    codes = {0, FINE_MAX}
    for code in range(16, FINE_MAX + 1, 16):
        codes |= {code - 1, code}
    return sorted(codes)


def carry_steps(codes, level):
    """{code: step} at every carry into bit 4 or above, in lsb of the slope over SPAN codes either side.

    level is a quantity that rises with the ring current (such as vn), taken at the fine codes
    given, which must hold carry_codes().
    """
    codes, level = np.asarray(codes), np.asarray(level, dtype=float)
    if codes.shape != level.shape or codes.ndim != 1 or not np.all(np.isfinite(level)):
        raise MeasureError(f"codes of shape {codes.shape} against levels of shape {level.shape}")
    table = dict(zip(codes.tolist(), level.tolist()))
    missing = sorted(set(carry_codes()) - set(table))
    if missing:
        raise MeasureError(f"the sweep lacks fine codes {missing[:4]}")
    if table[FINE_MAX] <= table[0]:
        raise MeasureError("the swept level does not rise from fine 0 to fine max")
    steps = {}
    for code in range(16, FINE_MAX + 1, 16):
        low, high = max(0, code - SPAN), min(FINE_MAX, code + SPAN - 1)
        lsb = (table[high] - table[low]) / (high - low)
        if lsb <= 0:
            raise MeasureError(f"the sweep falls over codes {low} to {high}")
        steps[code] = (table[code] - table[code - 1]) / lsb
    return steps
