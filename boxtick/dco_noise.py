# ----------------------------------------------------------------------------
# dco_noise.py  DCO phase noise from ISF and device noise
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from boxtick import dco, measure, spice
from boxtick.measure import MeasureError

# ---------------------------------------------------------------- plan
STEPS_PER_CYCLE = 50          # time steps a ring period in the kick run
SETTLE_CYCLES   = 8           # before the first kick
KICKS_PER_NODE  = 8           # 24 kicks over the three ring nodes
KICK_SPACING    = 5.382       # cycles between kicks; the fraction spreads their phases
KICK_CHARGE     = 1.0e-15     # about 2 % of a ring node's swing charge
KICK_WIDTH      = 20e-12      # triangle base
BEFORE_EDGES    = 4           # edges fitted before a kick
AFTER_SKIP      = 2           # edges left out after a kick while the amplitude recovers
AFTER_EDGES     = 3           # edges fitted after that
INJECT          = 1.0e-6      # current stepped into vf, vn and vp for the sensitivities
WINDOW_SETTLE   = 12e-9       # vp carries about 3 pF of head gates
WINDOW_CYCLES   = 12
PHASES          = 12          # frozen bias points over one cycle for .noise
POINTS_PER_DECADE = 4
OFFSETS         = np.logspace(4, 8, 4 * POINTS_PER_DECADE + 1)
WHITE_HZ        = 1.0e9       # level taken as white for the noise folded from the harmonics
NODES           = ("n1", "n2", "n3")
PROBE_RANGE     = (300e6, 2.0e9)
ENTRIES         = ("vf", "vn", "vp")

# Devices by block. Chain devices reach the ring through vn and vp and act on every stage at
# once, so they go through the measured sensitivity of f to a current at their entry node.
# Devices local to a stage go through that node's impulse sensitivity.
CHAIN_ENTRY = {"xmf": "vf", "xmm": "vf", "xmnb": "vf", "xmmn": "vf",
               "xmfm": "vn", "xmnd": "vn", "xmnm": "vp", "xmpd": "vp"}
FILTER      = ("xrfn", "xrfm", "xmwn", "xmwm")
BUFFER      = ("xmb",)


def block(path):
    """(source name, entry) of a noise generator's instance path; entry is a ring node for local devices."""
    parts = path.split(".")
    if parts[0] == "xbias":
        return "bias_core", "vf"
    if parts[0] != "xdco" or len(parts) < 2:
        return None, None
    name = parts[1]
    if name in CHAIN_ENTRY:
        return "starve_mirror", CHAIN_ENTRY[name]
    if name in FILTER:
        return "filter", "vf"
    if name.startswith(BUFFER):
        return None, None
    for stage, node in enumerate(NODES, 1):
        if name in (f"xmh{stage}", f"xmt{stage}"):
            return "starve_mirror", node
        if name in (f"xmp{stage}", f"xmn{stage}"):
            return "ring", node
    if name.startswith("xmk") and len(name) == 5 and name[4] in "123":
        return "ring", NODES[int(name[4]) - 1]
    return "dac", "vf"


# ---------------------------------------------------------------- decks
def code_lines(band, fine10):
    text = ["*---- codes, 1 kohm from the logic"]
    for name, code, width in (("b", band, 6), ("f", fine10, 10)):
        for bit in range(width):
            text += [f"R{name}{bit}    {'vdd' if (code >> bit) & 1 else '0'}  {name}{bit}  1k",
                     f"C{name}{bit}    {name}{bit}  0  {dco.CODE_LOAD}"]
    return text


def kick_plan(period):
    """Kick times, nodes, window edges and the stop time, for a ring of about this period."""
    start = dco.START + SETTLE_CYCLES * period
    kicks = [(start + index * KICK_SPACING * period, NODES[index % 3]) for index in range(3 * KICKS_PER_NODE)]
    windows = []
    begin = kicks[-1][0] + 2 * KICK_SPACING * period
    for entry in (None,) + ENTRIES:
        windows.append((entry, begin, begin + WINDOW_SETTLE, begin + WINDOW_SETTLE + WINDOW_CYCLES * period))
        begin = windows[-1][3]
    return kicks, windows, begin


def kick_deck(where, band, fine10, period):
    kicks, windows, stop = kick_plan(period)
    step = period / STEPS_PER_CYCLE
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    text = ["* dco impulse sensitivity"] + dco.bench_lines(where, fast=False) + [""] + code_lines(band, fine10) + ["", "*---- kicks"]
    for node in NODES:
        points = ["0 0"]
        for time, target in kicks:
            if target == node:
                points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
        text.append(f"Ik{node}   0  xdco.{node}  pwl(" + " ".join(points) + ")")
    text += ["", "*---- sensitivity steps"]
    for entry, begin, _, end in windows:
        if entry:
            text.append(f"Is{entry}   0  xdco.{entry}  pwl(0 0 {begin:.6e} 0 {begin + 1e-10:.6e} {INJECT:.4e} "
                        f"{end:.6e} {INJECT:.4e} {end + 1e-10:.6e} 0)")
    text += ["",
             ".ic v(xdco.n1)=0",
             ".option method=trap",
             spice.TRAN_OPTIONS,
             f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             ".control",
             "set wr_singlescale",
             "run",
             "wrdata kick.txt v(xdco.n1) v(xdco.n2) v(xdco.n3)",
             ".endc",
             ".end"]
    return "\n".join(text) + "\n", kicks, windows


def noise_deck(where, band, fine10, states):
    """The ring frozen at each state (n1, n2, n3), .noise of the current into each held node,
    then .noise of vn and vp referred to the entry nodes. Each spectrum goes to its own raw file."""
    sweep = f"dec {POINTS_PER_DECADE} {OFFSETS[0]:.3e} {WHITE_HZ:.3e} 1"
    text = ["* dco noise at frozen bias points"] + dco.bench_lines(where, fast=False) + [""] + code_lines(band, fine10)
    text += ["", "*---- held ring nodes, their currents as voltages, and the entry sources"]
    for index, node in enumerate(NODES):
        text += [f"Vh{node}  xdco.{node}  0  dc {states[0][index]:.6f}",
                 f"Hs{node}  s{node}  0  Vh{node}  1"]
    for entry in ENTRIES:
        text.append(f"Ii{entry}  0  xdco.{entry}  dc 0 ac 1")
    # Every analysis starts from an empty plot list, so that its spectra are always plot noise1.
    text += ["", ".control", "set filetype=binary"]
    for point, state in enumerate(states):
        text += [f"alter Vh{node} dc = {value:.6f}" for node, value in zip(NODES, state)]
        for node in NODES:
            text += ["destroy all", f"noise v(s{node}) Iivf {sweep}", "setplot noise1", f"write p{point}_{node}.raw"]
    text += [f"alter Vh{node} dc = {value:.6f}" for node, value in zip(NODES, states[0])]
    for entry, output in (("vf", "vn"), ("vn", "vn"), ("vp", "vp")):
        text += ["destroy all", f"noise v(xdco.{output}) Ii{entry} {sweep}", "setplot noise1", f"write chain_{entry}.raw"]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------- measures
def edge_residuals(edges, period):
    """Each edge's time less a uniform train of the given period through the first edge."""
    index = np.round((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise MeasureError("the ring skipped or doubled an edge in the kick run")
    return edges - (edges[0] + index * period)


def kick_shifts(time, wave, level, kicks, period, span=(0.0, np.inf)):
    """(phase in cycles after a rising edge of wave, delay of later edges in s) for each kick.

    Only the rising edges within span (start, stop) are used, so that start-up and the
    sensitivity steps stay out of the uniform train.
    """
    edges = measure.crossings(time, wave, level, "rise")
    edges = edges[(edges > span[0]) & (edges < span[1])]
    residual = edge_residuals(edges, period)
    found = []
    for kick_time, _ in kicks:
        last = np.searchsorted(edges, kick_time) - 1
        if last < BEFORE_EDGES or last + AFTER_SKIP + AFTER_EDGES >= edges.size:
            raise MeasureError(f"too few edges around the kick at {kick_time * 1e9:.2f} ns")
        before = residual[last - BEFORE_EDGES + 1:last + 1].mean()
        after = residual[last + 1 + AFTER_SKIP:last + 1 + AFTER_SKIP + AFTER_EDGES].mean()
        found.append(((kick_time - edges[last]) / period, after - before))
    return np.array(found)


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
def estimate(where, band, fine10, folder, bounds=PROBE_RANGE):
    """Phase noise of the DCO at (band, fine10), an estimate from simulated sensitivities and the
    kit's device noise (ngspice has no periodic noise analysis). Returns offsets, L by source and
    in total (dBc/Hz), and the carrier. The DCO's output pair is left out: its noise moves single
    edges and does not accumulate in the phase. bounds (lowest, highest) in Hz set the period
    probe's window and step, and a band's envelope from dco.envelope() keeps it short."""
    folder = Path(folder)
    if not (0 <= band < dco.BANDS and 0 <= fine10 <= dco.FINE_MAX):
        raise ValueError(f"code ({band}, {fine10}) out of range")

    # period, from a short probe
    found, _ = dco.run_deck(where, [(band, fine10)], [bounds], folder / "noise_period", "period", 4)
    period = 1 / found[0]

    # kicks and sensitivity windows
    deck, kicks, windows = kick_deck(where, band, fine10, period)
    spice.run(deck, folder / "noise_kick", "kick")
    waves = spice.read_wrdata(folder / "noise_kick" / "kick.txt", [f"v(xdco.{node})" for node in NODES])
    time, level = waves["time"], where["vdd"] / 2
    reference = measure.crossings(time, waves["v(xdco.n1)"], level, "rise")
    quiet = windows[0]
    carrier = measure.window_frequency(reference, quiet[2], quiet[3], WINDOW_CYCLES // 2)
    period = 1 / carrier
    sensitivity = {}
    for entry, _, begin, end in windows[1:]:
        moved = measure.window_frequency(reference, begin, end, WINDOW_CYCLES // 2)
        sensitivity[entry] = abs(moved - carrier) / INJECT
        if sensitivity[entry] <= 0:
            raise MeasureError(f"a current into {entry} did not move the frequency")

    grid = np.arange(PHASES) / PHASES
    h = {}
    for node in NODES:
        mine = [kick for kick in kicks if kick[1] == node]
        shifts = kick_shifts(time, waves["v(xdco.n1)"], level, mine, period,
                             (kicks[0][0] - (BEFORE_EDGES + 1) * period, windows[0][1]))
        h[node] = periodic_interpolation(shifts[:, 0], shifts[:, 1] / KICK_CHARGE, grid)

    # frozen states one quiet cycle apart from the kicks
    anchor = reference[np.searchsorted(reference, quiet[2])]
    states = [[float(np.interp(anchor + phase * period, time, waves[f"v(xdco.{node})"])) for node in NODES]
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
            source, entry = block(path)
            if path == "frequency" or entry != node:
                continue
            amplitude = np.array([spectra[point][node][path][low] for point in range(PHASES)])
            at_white = np.array([spectra[point][node][path][white] for point in range(PHASES)])
            parts[source] = parts.get(source, 0) + isf_spectrum(h[node], amplitude, at_white)

    # chain generators through the sensitivity of f to a current at their entry node
    for entry in ENTRIES:
        chain = noise_vectors(folder / "noise_frozen" / f"chain_{entry}.raw", keep_totals=True)
        gain = (chain["onoise_spectrum"] / chain["inoise_spectrum"])[low]
        for path, amplitude in chain.items():
            source, where_in = block(path)
            if source is None or where_in != entry:
                continue
            referred = amplitude[low] / gain
            parts[source] = parts.get(source, 0) + (sensitivity[entry] * referred / carrier) ** 2

    if not parts:
        raise MeasureError("no noise generator was found in the noise runs")
    sources, total = combine(parts, carrier, frequency[low])
    return {"offsets_hz": [float(value) for value in frequency[low]],
            "sources": {name: [float(value) for value in values] for name, values in sources.items()},
            "total": [float(value) for value in total],
            "carrier_hz": float(carrier),
            "sensitivity_hz_per_a": {entry: float(value) for entry, value in sensitivity.items()},
            "isf_peak_s_per_c": float(max(np.max(np.abs(values)) for values in h.values()))}


def noise_vectors(path, keep_totals=False):
    """{instance path: amplitude} of the per-generator totals in a noise raw file, with frequency."""
    raw = spice.read_raw(path)
    found = {"frequency": raw["frequency"]}
    for name, values in raw.items():
        if keep_totals and name in ("onoise_spectrum", "inoise_spectrum"):
            found[name] = values
            continue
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
