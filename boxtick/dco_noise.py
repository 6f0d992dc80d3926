# ----------------------------------------------------------------------------
# dco_noise.py  DCO phase noise from ISF and device noise
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from boxtick import dco, measure, spice
from boxtick.measure import MeasureError

# ---------------------------------------------------------------- plan
STEPS_PER_CYCLE = 50          # time steps a ring period in the kick run
SETTLE_CYCLES   = 40          # before the first kick: about 5 keeper time constants of the band plates
KICKS_PER_NODE  = 24          # 72 kicks over the three ring nodes
# A node's kicks lie three spacings apart, so each lands 1/KICKS_PER_NODE of a cycle later than
# the one before and the kicks on a node cover the cycle evenly.
KICK_SPACING    = 5 + 1 / (3 * KICKS_PER_NODE)
KICK_CHARGE     = 1.0e-15     # about 2 % of a ring node's swing charge
KICK_WIDTH      = 20e-12      # triangle base
BEFORE_EDGES    = 4           # edges fitted before a kick
AFTER_SKIP      = 2           # edges left out after a kick while the amplitude recovers
AFTER_EDGES     = 3           # edges fitted after that
INJECT          = 1.0e-6      # DC current into each ring node, both signs, for the guard
GATE_CHARGE     = 50e-15      # charge put on a filtered gate for its sensitivity, about 1 mV
PERIOD_CYCLES   = 24          # counted in the period run, after SETTLE_CYCLES
# The kick run, its twin and the period run take every step at the deck's largest, so that a
# step cut by the truncation error after a kick cannot part the runs' time points. With the
# default the delays at ff scattered by 0.2 to 0.3 ps from one kick phase to the next.
FIXED_STEP      = ".option trtol=1000"
WINDOW_SETTLE   = 3e-9
WINDOW_CYCLES   = 12
GUARD           = 0.2         # the ISF's mean must predict the DC injection within this share
PHASES          = 12          # frozen bias points over one cycle for .noise
POINTS_PER_DECADE = 4
OFFSETS         = np.logspace(4, 8, 4 * POINTS_PER_DECADE + 1)
WHITE_HZ        = 1.0e9       # level taken as white for the noise folded from the harmonics
NODES           = ("n1", "n2", "n3")
PROBE_RANGE     = (300e6, 2.0e9)
ENTRIES         = ("vnq", "vpq")
WANDER_BAND     = (1e4, 1e6)

# Devices by block. The chain, its filter and the bias core reach the ring only through the
# filtered gates vnq and vpq, so they go through the measured sensitivity of f to those levels.
# Devices local to a stage go through that node's impulse sensitivity. The output pair, the
# filter's gate capacitors and the static logic of the decoder are left out.
CHAIN_ENTRY  = {"xmm": ("vnq",), "xmnd": ("vnq",), "xmnm": ("vpq",), "xmpd": ("vpq",)}
FILTER_ENTRY = {"xrfn": ("vnq",), "xmwn": ("vnq",), "xrfp": ("vpq",), "xmwp": ("vpq",)}
SILENT       = ("xmb", "xmcn", "xmcp", "xdn", "xdp", "xti", "xtj", "xki", "xkj", "xfn", "xfp", "xbn", "xbp", "xbd")


def block(path):
    """(source name, entries) of a noise generator's instance path; the entry is a ring node for
    devices local to a stage, or the filtered gates for the chain, its filter and the bias core."""
    parts = path.split(".")
    if parts[0] == "xbias":
        return "bias_core", ENTRIES
    if parts[0] != "xdco" or len(parts) < 2:
        return None, None
    name = parts[1]
    if name in CHAIN_ENTRY:
        return "starve_mirror", CHAIN_ENTRY[name]
    if name in FILTER_ENTRY:
        return "filter", FILTER_ENTRY[name]
    if name.startswith(SILENT):
        return None, None
    for stage, node in enumerate(NODES, 1):
        if name in (f"xmh{stage}", f"xmt{stage}"):
            return "starve_mirror", (node,)
        if name in (f"xmp{stage}", f"xmn{stage}"):
            return "ring", (node,)
    if name.startswith(("xmk", "xrk", "xnk", "xpk")) and len(name) == 5 and name[4] in "123":
        return "ring", (NODES[int(name[4]) - 1],)
    if name[:2] in ("xu", "xs", "xl", "xq") and name[-2:] in ("_1", "_2", "_3"):
        return "dac", (NODES[int(name[-1]) - 1],)
    raise MeasureError(f"no noise entry is known for {path}")


# ---------------------------------------------------------------- decks
def code_lines(band, fine10):
    text = ["*---- codes, 1 kohm from the logic"]
    for name, code, width in (("b", band, 6), ("f", fine10, 10)):
        for bit in range(width):
            text += [f"R{name}{bit}    {'vdd' if (code >> bit) & 1 else '0'}  {name}{bit}  1k",
                     f"C{name}{bit}    {name}{bit}  0  {dco.CODE_LOAD}"]
    return text


def kick_plan(period):
    """Kick times and nodes, then the windows (label, start, first counted time, end) of the
    quiet reference, the DC injections and the gate steps, and the stop time."""
    start = dco.START + SETTLE_CYCLES * period
    kicks = [(start + index * KICK_SPACING * period, NODES[index % 3]) for index in range(3 * KICKS_PER_NODE)]
    windows = []
    begin = kicks[-1][0] + 2 * KICK_SPACING * period
    labels = [None] + [(node, sign) for node in NODES for sign in (1, -1)] + [(entry, 1) for entry in ENTRIES]
    for label in labels:
        windows.append((label, begin, begin + WINDOW_SETTLE, begin + WINDOW_SETTLE + WINDOW_CYCLES * period))
        begin = windows[-1][3]
    return kicks, windows, begin


def kick_deck(where, band, fine10, period, kicked=True):
    """The kick run, or with kicked unset its unkicked twin: the same deck without the kicks."""
    kicks, windows, stop = kick_plan(period)
    step = period / STEPS_PER_CYCLE
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    text = (["* dco impulse sensitivity" if kicked else "* dco impulse sensitivity, unkicked twin"]
            + dco.bench_lines(where, fast=False) + [""] + code_lines(band, fine10) + ["", "*---- kicks"])
    # The twin keeps every breakpoint of the kicks at zero height, so that both runs take the
    # same time points up to each kick and the edges' interpolation cancels in their difference.
    for node in NODES:
        points = ["0 0"]
        for time, target in kicks:
            if target == node:
                height = peak if kicked else 0.0
                points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {height:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
        text.append(f"Ik{node}   0  xdco.{node}  pwl(" + " ".join(points + [f"{stop:.6e} 0"]) + ")")

    # DC current into each ring node, then a charge onto each filtered gate, which stays for
    # far longer than a window
    text += ["", "*---- DC injections and gate steps"]
    for index, (label, begin, _, end) in enumerate(windows[1:], 1):
        node, sign = label
        if node in NODES:
            level = sign * INJECT
            text.append(f"Is{index}  0  xdco.{node}  pwl(0 0 {begin:.6e} 0 {begin + 1e-10:.6e} {level:.4e} "
                        f"{end:.6e} {level:.4e} {end + 1e-10:.6e} 0)")
        else:
            pulse = GATE_CHARGE / 1e-9
            text.append(f"Is{index}  0  xdco.{node}  pwl(0 0 {begin:.6e} 0 {begin + 1e-10:.6e} {pulse:.4e} "
                        f"{begin + 1.1e-9:.6e} {pulse:.4e} {begin + 1.2e-9:.6e} 0)")
    text += ["",
             ".ic v(xdco.n1)=0",
             ".option method=trap",
             FIXED_STEP,
             spice.TRAN_OPTIONS,
             f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             ".control",
             "set wr_singlescale",
             "run",
             "wrdata kick.txt v(xdco.n1) v(xdco.n2) v(xdco.n3) " + " ".join(f"v(xdco.{entry})" for entry in ENTRIES),
             ".endc",
             ".end"]
    return "\n".join(text) + "\n", kicks, windows


def period_deck(where, band, fine10, period):
    """The kick deck's start alone, without kicks or injections, for the period that places the kicks."""
    stop = dco.START + (SETTLE_CYCLES + PERIOD_CYCLES) * period
    step = period / STEPS_PER_CYCLE
    text = (["* dco period before the kicks"] + dco.bench_lines(where, fast=False) + [""]
            + code_lines(band, fine10)
            + ["", ".ic v(xdco.n1)=0", ".option method=trap", FIXED_STEP, spice.TRAN_OPTIONS,
               f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
               ".control", "set wr_singlescale", "run", "wrdata period.txt v(xdco.n1)", ".endc", ".end"])
    return "\n".join(text) + "\n", stop


def noise_deck(where, band, fine10, states):
    """The ring frozen at each state (n1, n2, n3), .noise of the current into each held node,
    then .noise of the filtered gates vnq and vpq. Each spectrum goes to its own raw file."""
    sweep = f"dec {POINTS_PER_DECADE} {OFFSETS[0]:.3e} {WHITE_HZ:.3e} 1"
    text = ["* dco noise at frozen bias points"] + dco.bench_lines(where, fast=False) + [""] + code_lines(band, fine10)
    text += ["", "*---- held ring nodes, their currents as voltages, and a reference source"]
    for index, node in enumerate(NODES):
        text += [f"Vh{node}  xdco.{node}  0  dc {states[0][index]:.6f}",
                 f"Hs{node}  s{node}  0  Vh{node}  1"]
    text.append("Iiref  0  xdco.vnq  dc 0 ac 1")
    # Every analysis starts from an empty plot list, so that its spectra are always plot noise1.
    text += ["", ".control", "set filetype=binary"]
    for point, state in enumerate(states):
        text += [f"alter Vh{node} dc = {value:.6f}" for node, value in zip(NODES, state)]
        for node in NODES:
            text += ["destroy all", f"noise v(s{node}) Iiref {sweep}", "setplot noise1", f"write p{point}_{node}.raw"]
    text += [f"alter Vh{node} dc = {value:.6f}" for node, value in zip(NODES, states[0])]
    for entry in ENTRIES:
        text += ["destroy all", f"noise v(xdco.{entry}) Iiref {sweep}", "setplot noise1", f"write chain_{entry}.raw"]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------- measures
def kick_shifts(edges, twin, kicks, period):
    """(phase in cycles after a rising edge, delay of later edges in s) for each kick, from the
    rising edges of the kicked run against those of its unkicked twin.

    Both runs are the same deck but for the kicks, so any slow drift (bias, plates) is common
    to both and drops out of the difference.
    """
    edges, twin = np.asarray(edges, float), np.asarray(twin, float)
    count = min(edges.size, twin.size)
    if count < BEFORE_EDGES + AFTER_SKIP + AFTER_EDGES + 1:
        raise MeasureError("too few edges in the kick run")
    edges, twin = edges[:count], twin[:count]
    if np.any(np.abs(edges - twin) > 0.25 * period):
        raise MeasureError("the kick run and its twin drifted apart by more than a quarter period")
    difference = edges - twin
    found = []
    for kick_time, _ in kicks:
        last = np.searchsorted(edges, kick_time) - 1
        if last < BEFORE_EDGES or last + AFTER_SKIP + AFTER_EDGES >= count:
            raise MeasureError(f"too few edges around the kick at {kick_time * 1e9:.2f} ns")
        before = difference[last - BEFORE_EDGES + 1:last + 1].mean()
        after = difference[last + 1 + AFTER_SKIP:last + 1 + AFTER_SKIP + AFTER_EDGES].mean()
        found.append(((kick_time - edges[last]) / period, after - before))
    return np.array(found)


def dc_guard(mean_h, injected):
    """Share by which -I mean(h) misses the measured fractional frequency change of a DC current,
    for each node: mean_h {node: s/C}, injected {node: measured d(f)/f per A}."""
    misses = {}
    for node, measured in injected.items():
        if measured == 0 or not np.isfinite(measured):
            raise MeasureError(f"a DC current into {node} did not move the frequency")
        misses[node] = abs(-mean_h[node] / measured - 1)
    return misses


def wander_ppm(offsets, level_dbc, carrier, band=WANDER_BAND):
    """rms fractional frequency wander in ppm over band, from L(f) in dBc/Hz at offsets.

    The fractional frequency's one-sided spectrum is 2 f^2 L(f) / carrier^2; it is integrated
    in log steps over the band, which the offsets must span.
    """
    offsets, level = np.asarray(offsets, float), np.asarray(level_dbc, float)
    if offsets.shape != level.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise MeasureError("the noise offsets must rise and match the levels")
    if offsets[0] > band[0] * 1.001 or offsets[-1] < band[1] * 0.999 or not np.all(np.isfinite(level)):
        raise MeasureError(f"the noise estimate does not span {band[0]:.0e} to {band[1]:.0e} Hz")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 401)
    spectrum = 2 * grid ** 2 * 10 ** (np.interp(np.log(grid), np.log(offsets), level) / 10) / carrier ** 2
    area = np.sum((spectrum[1:] + spectrum[:-1]) / 2 * np.diff(grid))
    return float(np.sqrt(area) * 1e6)


def periodic_interpolation(phases, values, grid):
    """Linear interpolation on a unit circle of phase."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.size < 4 or np.unique(np.round(phases, 6)).size != phases.size:
        raise MeasureError("too few distinct kick phases for an impulse sensitivity")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wrapped = np.concatenate((phases - 1, phases, phases + 1))
    return np.interp(grid, wrapped, np.tile(values, 3))


def isf_spectrum(h, amplitude, white):
    """Rate of excess time (1/Hz) of one generator local to a node: h (s/C) and its noise current
    amplitude (A/rtHz) at the frozen phases, [phase, offset], and at WHITE_HZ, [phase].

    The baseband term takes the mean of h times the amplitude, and the noise near the harmonics
    adds what h times the white level holds beyond its mean."""
    baseband = np.mean(h[:, None] * amplitude, axis=0) ** 2
    folded = np.mean((h * white) ** 2) - np.mean(h * white) ** 2
    return baseband + folded


def phase_noise_dbc(rate, carrier, offsets):
    """L(f) in dBc/Hz from the one-sided spectrum of the excess time's rate (1/Hz)."""
    rate = np.asarray(rate, float)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(0.5 * (carrier / offsets) ** 2 * rate)


def combine(parts, carrier, offsets):
    """{source: L}, total L, from {source: rate} summed over generators."""
    sources = {name: phase_noise_dbc(rate, carrier, offsets) for name, rate in parts.items()}
    total = phase_noise_dbc(sum(parts.values()), carrier, offsets)
    return sources, total


# ---------------------------------------------------------------- estimate
def estimate(where, band, fine10, folder):
    """Phase noise of the DCO at (band, fine10), an estimate from simulated sensitivities and the
    kit's device noise (ngspice has no periodic noise analysis). Returns offsets, L by source and
    in total (dBc/Hz), the carrier, the wander and the guard's misses. The DCO's output pair is
    left out: its noise moves single edges and does not accumulate in the phase."""
    folder = Path(folder)
    if not (0 <= band < dco.BANDS and 0 <= fine10 <= dco.FINE_MAX):
        raise ValueError(f"code ({band}, {fine10}) out of range")

    # period, from a short probe and then from the kick deck's own start, because the kicks on a
    # node step through the cycle by a fraction of it and a period 0.07 % off left a quarter of
    # the cycle without a kick at ss
    found, _ = dco.run_deck(where, [(band, fine10)], [PROBE_RANGE], folder / "noise_period", "period", 4)
    deck, stop = period_deck(where, band, fine10, 1 / found[0])
    spice.run(deck, folder / "noise_start", "start")
    start = spice.read_wrdata(folder / "noise_start" / "period.txt", ["v(xdco.n1)"])
    edges = measure.crossings(start["time"], start["v(xdco.n1)"], where["vdd"] / 2, "rise")
    period = 1 / measure.window_frequency(edges, stop - PERIOD_CYCLES / found[0], stop, PERIOD_CYCLES // 2)

    # kick run and its unkicked twin
    names = [f"v(xdco.{node})" for node in NODES + ENTRIES]
    runs = {}
    for kicked, name in ((True, "kick"), (False, "twin")):
        deck, kicks, windows = kick_deck(where, band, fine10, period, kicked)
        spice.run(deck, folder / f"noise_{name}", name)
        runs[name] = spice.read_wrdata(folder / f"noise_{name}" / "kick.txt", names)
    level = where["vdd"] / 2
    edges = {name: measure.crossings(waves["time"], waves["v(xdco.n1)"], level, "rise")
             for name, waves in runs.items()}
    twin, time = runs["twin"], runs["twin"]["time"]

    # DC injections and gate sensitivities, on the twin
    quiet = windows[0]
    carrier = measure.window_frequency(edges["twin"], quiet[2], quiet[3], WINDOW_CYCLES // 2)
    period = 1 / carrier
    injected, sensitivity = {}, {}
    before = (carrier, quiet)
    for (label, begin, first, end) in windows[1:]:
        node, sign = label
        moved = measure.window_frequency(edges["twin"], first, end, WINDOW_CYCLES // 2)
        if node in NODES:
            injected.setdefault(node, []).append(sign * (moved / carrier - 1) / INJECT)
        else:
            step = (np.interp(first, time, twin[f"v(xdco.{node})"])
                    - np.interp(before[1][3], time, twin[f"v(xdco.{node})"]))
            if abs(step) < 1e-5:
                raise MeasureError(f"the charge put on {node} moved it by only {step * 1e3:.3f} mV")
            sensitivity[node] = abs(moved - before[0]) / abs(step)
            before = (moved, (label, begin, first, end))
    injected = {node: float(np.mean(values)) for node, values in injected.items()}

    # impulse sensitivity, kicks against the twin
    grid = np.arange(PHASES) / PHASES
    fine_grid = np.arange(360) / 360
    h, mean_h = {}, {}
    for node in NODES:
        mine = [kick for kick in kicks if kick[1] == node]
        inside = edges["kick"][edges["kick"] < windows[0][1]], edges["twin"][edges["twin"] < windows[0][1]]
        shifts = kick_shifts(inside[0], inside[1], mine, period)
        h[node] = periodic_interpolation(shifts[:, 0], shifts[:, 1] / KICK_CHARGE, grid)
        mean_h[node] = float(np.mean(periodic_interpolation(shifts[:, 0], shifts[:, 1] / KICK_CHARGE, fine_grid)))
    misses = dc_guard(mean_h, injected)
    if max(misses.values()) > GUARD:
        worst = max(misses, key=misses.get)
        raise MeasureError(f"the ISF's mean at {worst} misses the DC injection by {misses[worst] * 100:.0f} %: "
                           f"{-mean_h[worst]:.4g} against {injected[worst]:.4g} per A")

    # frozen states one quiet cycle apart, from the twin
    anchor = edges["twin"][np.searchsorted(edges["twin"], quiet[2])]
    states = [[float(np.interp(anchor + phase * period, time, twin[f"v(xdco.{node})"])) for node in NODES]
              for phase in grid]
    spice.run(noise_deck(where, band, fine10, states), folder / "noise_frozen", "frozen")

    # local generators through the impulse sensitivity
    parts = {}
    spectra = [{node: noise_vectors(folder / "noise_frozen" / f"p{point}_{node}.raw") for node in NODES}
               for point in range(PHASES)]
    frequency = spectra[0][NODES[0]]["frequency"]
    low = frequency <= OFFSETS[-1] * 1.001
    white = int(np.argmin(abs(frequency - WHITE_HZ)))
    for node in NODES:
        for path in spectra[0][node]:
            if path == "frequency":
                continue
            source, entries = block(path)
            if entries != (node,):
                continue
            amplitude = np.array([spectra[point][node][path][low] for point in range(PHASES)])
            at_white = np.array([spectra[point][node][path][white] for point in range(PHASES)])
            parts[source] = parts.get(source, 0) + isf_spectrum(h[node], amplitude, at_white)

    # chain, filter and bias core through the gates, summed in amplitude where a device reaches both
    chain = {entry: noise_vectors(folder / "noise_frozen" / f"chain_{entry}.raw") for entry in ENTRIES}
    referred = {}
    for entry in ENTRIES:
        for path, amplitude in chain[entry].items():
            if path == "frequency":
                continue
            source, entries = block(path)
            if source is None or entry not in entries:
                continue
            key = (source, path)
            referred[key] = referred.get(key, 0) + sensitivity[entry] * amplitude[low] / carrier
    for (source, _), amplitude in referred.items():
        parts[source] = parts.get(source, 0) + amplitude ** 2

    if not parts:
        raise MeasureError("no noise generator was found in the noise runs")
    sources, total = combine(parts, carrier, frequency[low])
    return {"offsets_hz": [float(value) for value in frequency[low]],
            "sources": {name: [float(value) for value in values] for name, values in sources.items()},
            "total": [float(value) for value in total],
            "carrier_hz": float(carrier),
            "wander_ppm": wander_ppm(frequency[low], total, carrier),
            "guard_miss_pct": float(max(misses.values()) * 100),
            "isf_mean_per_a": {node: float(-value) for node, value in mean_h.items()},
            "dc_injection_per_a": injected,
            "sensitivity_hz_per_v": {entry: float(value) for entry, value in sensitivity.items()},
            "isf_peak_s_per_c": float(max(np.max(np.abs(values)) for values in h.values()))}


def noise_vectors(path):
    """{instance path: amplitude} of the per-generator totals in a noise raw file, with frequency."""
    raw = spice.read_raw(path)
    found = {"frequency": raw["frequency"]}
    for name, values in raw.items():
        if name.startswith("onoise.m.") and name.endswith("_01v8"):
            device = name[len("onoise.m."):].split(".msky130")[0]
        elif name.startswith("onoise_r.") and not name.endswith(("_1overf", "_thermal")):
            device = name[len("onoise_r."):].split(".x0")[0]
        else:
            continue
        found[device] = np.sqrt(found.get(device, 0) ** 2 + values ** 2)
    if len(found) < 3:
        raise spice.SimulationError(f"{path} holds no noise generators")
    return found
