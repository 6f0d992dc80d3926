# ----------------------------------------------------------------------------
# dline.py  delay-line tap measurement and trim calibration
# ----------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

import numpy as np

from boxtick import spice

FB_TAPS = 23
REF_TAPS = 8
CODES = np.arange(129)
Q = CODES >> 3
R = CODES & 7
SPAN_CODE = (16, 6)

# ---------------------------------------------------------------- bench timing
PERIOD = 20e-9
REF_HIGH = 10e-9
FB_HIGH = 3e-9
SELECT_AT = 6e-9
EDGE = 100e-12
START = 2e-9
PROBE_SPAN = 6e-9

# The fb source leads by the kit buffer's delay, so both pins switch together at zero skew.
KIT_DELAY = 60e-12

# trtol=1 keeps the slow starved ramps within about 0.4 % of a 1 ps step run
TRAN = ".tran 5p {stop:.6g} 0 200p"
OPTIONS = "method=trap trtol=1"

# Detector time error in lock (integer channel). It smooths the sign of each decision the way
# the loop's own noise does, so the correlations below are the ones that the LMS averages.
SIGMA_T = 7e-12

KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)


def trim_code(coarse, fine):
    return 32 * coarse + fine


def split(code, bits):
    code = int(code)
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"code {code} does not fit {bits} bits")
    return [(code >> bit) & 1 for bit in range(bits - 1, -1, -1)]


def kit_cells(folder):
    """Copy the kit cells that the deck uses into the run folder, to skip parsing the whole library."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = root / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise spice.SimulationError(f"{library} is missing")
    text = library.read_text()
    found = [re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S) for name in KIT_CELLS]
    if not all(found):
        raise spice.SimulationError(f"{library} lacks one of {KIT_CELLS}")
    path = Path(folder) / "kit_cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n\n".join(match.group(0) for match in found) + "\n")
    return path


def pwl(points):
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


# ---------------------------------------------------------------- bench deck
def deck(where, trim_r, trim_f, cycles, folder, bias="block", probes=(), stop=None):
    """The cancel block driven as in the loop.

    cycles: (nr, nf, skew) for each reference period, where skew delays the fb edge. The first
    period is a warm-up and is not measured. The selects move SELECT_AT after each rising edge,
    when both edges have left both lines.
    """
    vdd = where["vdd"]
    stop = stop or START + PERIOD * len(cycles)
    lines = [f"* dline bench at {where['name']}", spice.preamble(where).rstrip(),
             f'.include "{kit_cells(folder)}"', "",
             "Vdut  vdd  0 {vdd}",
             "Vkit  vkit 0 {vdd}", ""]

    # reference through 50 ohm, feedback from a kit buffer
    ref, fb = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, (_, _, skew) in enumerate(cycles):
        t = START + index * PERIOD
        ref += [(t, 0.0), (t + EDGE, vdd), (t + REF_HIGH, vdd), (t + REF_HIGH + EDGE, 0.0)]
        u = t + skew - KIT_DELAY
        fb += [(u, 0.0), (u + EDGE, vdd), (u + FB_HIGH, vdd), (u + FB_HIGH + EDGE, 0.0)]
    lines += [f"Vref  rs   0 PWL({pwl(ref)})",
              "Rref  rs   ref 50",
              "Cref  ref  0 25f",
              f"Vfb   fs   0 PWL({pwl(fb)})",
              "Xfb   fs 0 0 vkit vkit fb sky130_fd_sc_hd__buf_2",
              "Cfb   fb   0 8f", ""]

    # selects through kit buffers
    for name, bits, index in (("nr", 3, 0), ("nf", 5, 1)):
        for bit in range(bits):
            level = [(0.0, vdd * split(cycles[0][index], bits)[bit])]
            for k in range(1, len(cycles)):
                t = START + (k - 1) * PERIOD + SELECT_AT
                old = vdd * split(cycles[k - 1][index], bits)[bit]
                new = vdd * split(cycles[k][index], bits)[bit]
                level += [(t, old), (t + EDGE, new)]
            pin = f"{name}{bits - 1 - bit}"
            lines += [f"V{pin} s{pin} 0 PWL({pwl(level)})",
                      f"X{pin} s{pin} 0 0 vkit vkit {pin} sky130_fd_sc_hd__buf_2",
                      f"C{pin} {pin} 0 19f"]
    lines.append("")

    # static trims through 1 kohm, in place of the logic's output cells
    for name, code in (("trim_r", trim_r), ("trim_f", trim_f)):
        for bit, value in zip(range(7, -1, -1), split(code, 8)):
            pin = f"{name}{bit}"
            lines += [f"R{pin} {'vkit' if value else '0'} {pin} 1k", f"C{pin} {pin} 0 19f"]
    lines.append("")

    if bias == "block":
        lines += ["Ren   vkit en 1k",
                  "Xbias vkit 0 en nbias pbias iref_dl bias"]
    else:
        lines += ["* stand-in for the bias block, about 20 uA",
                  "Xrb   vkit iref_dl 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10.5"]
    lines += ["Ciref iref_dl 0 11f", ""]

    # block, and the logic's inputs as 19 fF of route and 2 fF of cell
    ports = ("vdd 0 ref fb nr2 nr1 nr0 nf4 nf3 nf2 nf1 nf0 "
             + " ".join(f"trim_r{i}" for i in range(7, -1, -1)) + " "
             + " ".join(f"trim_f{i}" for i in range(7, -1, -1))
             + " iref_dl early late ref_buf ref_d fb_d")
    lines += [f"Xdut  {ports} cancel",
              "Ce    early 0 21f",
              "Cl    late 0 21f",
              "Cr    ref_buf 0 21f", ""]

    vectors = " ".join(["v(ref) v(fb) v(ref_d) v(fb_d) v(early) v(late) i(vdut)"]
                       + [f"v(xdut.{node})" for node in probes])
    lines += [f".option {OPTIONS}",
              TRAN.format(stop=stop),
              ".control",
              f"save {vectors}",
              "run",
              "set wr_singlescale",
              "wrdata waves.txt " + vectors,
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- waveforms
WAVES = ("time", "ref", "fb", "ref_d", "fb_d", "early", "late", "idd")


def load(path, probes=()):
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    names = WAVES + tuple(probes)
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as garbled:
        raise spice.SimulationError(f"{path}: {garbled}") from None
    if table.shape[1] != len(names) or len(table) < 10:
        raise spice.SimulationError(f"{path} is not a complete waveform table")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossing(time, wave, level, start, stop, rise=True):
    """First crossing of level in [start, stop), linearly interpolated, or None."""
    inside = np.nonzero((time >= start) & (time < stop))[0]
    if len(inside) < 2:
        return None
    above = wave[inside] >= level
    hits = np.nonzero((~above[:-1] & above[1:]) if rise else (above[:-1] & ~above[1:]))[0]
    if not len(hits):
        return None
    i = inside[hits[0]]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def edges(waves, vdd, count, name):
    times = []
    for k in range(count):
        start = START + k * PERIOD - 1e-9
        t = crossing(waves["time"], waves[name], vdd / 2, start, start + PERIOD / 2)
        if t is None:
            raise spice.SimulationError(f"{name} has no rising edge in period {k}")
        times.append(t)
    return np.array(times)


def rises(waves, vdd, period, name):
    """Rising crossings of name in one reference period; the selects change inside it."""
    inside = (waves["time"] >= START + period * PERIOD - 1e-9) & (waves["time"] < START + (period + 1) * PERIOD - 1e-9)
    above = waves[name][inside] >= vdd / 2
    return int(np.count_nonzero(~above[:-1] & above[1:]))


def simulate(where, trim_r, trim_f, cycles, folder, name, bias, probes=(), stop=None):
    table = Path(folder) / "waves.txt"
    kept = Path(folder) / f"{name}.txt"
    for old in (table, kept):
        old.unlink(missing_ok=True)
    spice.run(deck(where, trim_r, trim_f, cycles, folder, bias, probes, stop), folder, name)
    if table.is_file():
        table.replace(kept)
    return load(kept, probes)


# ---------------------------------------------------------------- tap delays
def measure(where, trim_r, trim_f, folder, name, ref_taps=range(REF_TAPS), fb_taps=range(FB_TAPS),
            bias="block"):
    """Delays from the ref and fb pins to ref_d and fb_d, one tap of each line a period.

    Returns {"ref": {tap: delay}, "fb": {tap: delay}, "skew": fb pin minus ref pin at zero skew,
    "supply": mean block current}, in seconds and amperes. A tap met more than once is averaged.
    """
    ref_taps, fb_taps = list(ref_taps), list(fb_taps)
    count = max(len(ref_taps), len(fb_taps))
    pairs = [(ref_taps[k % len(ref_taps)], fb_taps[k % len(fb_taps)], 0.0) for k in range(count)]
    cycles = [pairs[0]] + pairs
    waves = simulate(where, trim_r, trim_f, cycles, folder, name, bias)
    vdd = where["vdd"]
    glitches = [k for k in range(1, len(cycles)) if rises(waves, vdd, k, "ref_d") != 1]
    if glitches:
        raise spice.SimulationError(f"{name}: ref_d rose more than once in periods {glitches}")
    ref_pin = edges(waves, vdd, len(cycles), "ref")[1:]
    fb_pin = edges(waves, vdd, len(cycles), "fb")[1:]
    ref = edges(waves, vdd, len(cycles), "ref_d")[1:] - ref_pin
    fb = edges(waves, vdd, len(cycles), "fb_d")[1:] - fb_pin
    result = {"ref": {}, "fb": {}, "skew": float(np.mean(fb_pin - ref_pin))}
    for line, delays, index in (("ref", ref, 0), ("fb", fb, 1)):
        for tap in sorted({pair[index] for pair in pairs}):
            result[line][tap] = float(np.mean([d for d, pair in zip(delays, pairs) if pair[index] == tap]))
    window = (waves["time"] >= START + PERIOD) & (waves["time"] < START + PERIOD * len(cycles))
    charge = np.trapezoid(waves["idd"][window], waves["time"][window])
    result["supply"] = float(-charge / (PERIOD * count))
    return result


def probe(where, trim_r, trim_f, folder, name, bias="block"):
    """Every tap of both lines from one edge, read at the taps inside the block (no multiplexer).

    The edge starts from the operating point and the run stops once it has left the lines, so a
    probe costs a tenth of measure(); it serves the searches. Returns arrays of tap delays from
    the pins.
    """
    nodes = [f"rn{k}" for k in range(REF_TAPS)] + [f"fn{k}" for k in range(FB_TAPS)]
    waves = simulate(where, trim_r, trim_f, [(0, 0, 0.0)], folder, name, bias, nodes, START + PROBE_SPAN)
    vdd = where["vdd"]
    start = START - 1e-9
    times = {}
    for node in ("ref", "fb") + tuple(nodes):
        times[node] = crossing(waves["time"], waves[node], vdd / 2, start, start + PERIOD / 2)
        if times[node] is None:
            raise spice.SimulationError(f"{node} has no rising edge in {name}")
    return {"ref": np.array([times[f"rn{k}"] - times["ref"] for k in range(REF_TAPS)]),
            "fb": np.array([times[f"fn{k}"] - times["fb"] for k in range(FB_TAPS)])}


def full(measured):
    """Arrays of every tap, as error() needs them."""
    return {"ref": np.array([measured["ref"][n] for n in range(REF_TAPS)]),
            "fb": np.array([measured["fb"][n] for n in range(FB_TAPS)])}


def unit_delay(delays):
    """Least-squares slope of delay against tap number, from a {tap: delay} map or an array."""
    if isinstance(delays, dict):
        taps = np.array(sorted(delays))
        return float(np.polyfit(taps, [delays[n] for n in taps], 1)[0])
    return float(np.polyfit(np.arange(len(delays)), delays, 1)[0])


# ---------------------------------------------------------------- cancellation error
def added_delay(taps, q=Q, r=R):
    fb, ref = taps["fb"], taps["ref"]
    return (fb[q + r] - fb[0]) - (ref[r] - ref[0])


def error(taps, period):
    """Added delay minus its target m T_v/128, for m = 0..128."""
    return added_delay(taps) - CODES * period / 128


def residual(taps, period):
    e = error(taps, period)
    return float(np.sqrt(np.mean((e - e.mean()) ** 2)))


def span(taps):
    q, r = SPAN_CODE
    return float(added_delay(taps, np.array([q]), np.array([r]))[0])


def decisions(e, sigma=SIGMA_T):
    """Mean decision of each code in lock (+1 late), with the loop phase where early and late balance."""
    scale = sigma * math.sqrt(2)
    low, high = e.min() - 10 * sigma, e.max() + 10 * sigma
    for _ in range(60):
        phase = (low + high) / 2
        if sum(math.erf(x) for x in (e - phase) / scale) > 0:
            low = phase
        else:
            high = phase
    return np.array([math.erf(x) for x in (e - phase) / scale])


def drives(taps, period):
    """Sign-LMS drive of trim_f (against q - mean q) and of trim_r (against r - mean r).

    A positive trim_f drive asks for a shorter tau_f; a positive trim_r drive asks for a longer tau_r.
    """
    d = decisions(error(taps, period))
    return float(np.sum(d * (Q - Q.mean()))), float(np.sum(d * (R - R.mean())))


# ---------------------------------------------------------------- calibration
def calibrate(where, period, folder, trim_r=trim_code(3, 16), trim_f=trim_code(3, 16), bias="block",
              log=print, probes=10, finals=2):
    """Trims at which the loop's sign-LMS comes to rest for the DCO period `period` (seconds).

    Probe runs read every tap inside the block. The first two, eight fine codes apart, give each
    line's fine step. Each line then heads for its target unit delay (T_v/16, 7 T_v/128), moving
    coarse by the estimated number of steps with fine recentred while the target lies outside the
    fine range, and from there to the fine code where its predicted LMS drive changes sign. Once
    a probe lands where it was predicted, a run through the multiplexers checks the rest point,
    and the taps of the last such run are the result. Returns the trims, those taps, both fine
    steps (seconds per code of each line's unit delay) and the number of runs of each kind.
    """
    folder = Path(folder)
    count = {"probe": 0, "full": 0}
    targets = {"ref": 7 * period / 128, "fb": period / 16}

    def read(codes):
        count["probe"] += 1
        taps = probe(where, codes["ref"], codes["fb"], folder, f"probe_{count['probe']}", bias)
        log(f"  probe {count['probe']}: trim_r {codes['ref'] >> 5}/{codes['ref'] & 31} "
            f"tau_r {unit_delay(taps['ref']) * 1e12:.2f} ps, trim_f {codes['fb'] >> 5}/{codes['fb'] & 31} "
            f"tau_f {unit_delay(taps['fb']) * 1e12:.2f} ps, residual {residual(taps, period) * 1e12:.2f} ps")
        return taps

    # fine step of each line
    codes = {"ref": trim_r, "fb": trim_f}
    taps = read(codes)
    other = {line: code + (8 if code & 31 < 16 else -8) for line, code in codes.items()}
    moved = read(other)
    step = {line: (moved[line] - taps[line]) / (other[line] - codes[line]) for line in codes}
    if min(unit_delay(step["ref"]), unit_delay(step["fb"])) <= 0:
        raise spice.SimulationError("a unit delay does not grow with its fine code")
    codes, taps = other, moved
    coarse = {line: 25 * unit_delay(step[line]) for line in codes}

    # coarse search, then the rest point of the LMS once both lines can reach their targets
    visited = {(codes["ref"], codes["fb"])}
    while count["probe"] < probes:
        fine = {line: (codes[line] & 31) + (targets[line] - unit_delay(taps[line])) / unit_delay(step[line])
                for line in codes}
        reach = all(-0.5 <= value <= 31.5 for value in fine.values())
        wanted = {}
        for line in codes:
            if reach:
                wanted[line] = rest_code(taps, period, codes[line], step[line], line)
            elif -0.5 <= fine[line] <= 31.5:
                wanted[line] = trim_code(codes[line] >> 5, int(round(min(31, max(0, fine[line])))))
            else:
                jump = round((fine[line] - 16) * unit_delay(step[line]) / coarse[line]) or (1 if fine[line] > 16 else -1)
                target = (codes[line] >> 5) + jump
                wanted[line] = trim_code(target, 16) if 0 <= target <= 7 else trim_code(7, 31) if target > 7 else 0
        if wanted == codes or (wanted["ref"], wanted["fb"]) in visited:
            break
        visited.add((wanted["ref"], wanted["fb"]))
        new = read(wanted)
        for line in codes:
            shift = (wanted[line] >> 5) - (codes[line] >> 5)
            fine_shift = (wanted[line] & 31) - (codes[line] & 31)
            change = unit_delay(new[line]) - unit_delay(taps[line])
            if shift:
                coarse[line] = max((change - fine_shift * unit_delay(step[line])) / shift, 2 * unit_delay(step[line]))
            elif abs(fine_shift) >= 4:
                step[line] = (new[line] - taps[line]) / fine_shift
        codes, taps = wanted, new
    else:
        log("  probes stopped at their limit")

    # through the multiplexers
    while True:
        count["full"] += 1
        measured = measure(where, codes["ref"], codes["fb"], folder, f"taps_{count['full']}", bias=bias)
        taps = full(measured)
        log(f"  taps {count['full']}: trim_r {codes['ref'] >> 5}/{codes['ref'] & 31}, "
            f"trim_f {codes['fb'] >> 5}/{codes['fb'] & 31}, residual {residual(taps, period) * 1e12:.2f} ps")
        wanted = {line: rest_code(taps, period, codes[line], step[line], line) for line in codes}
        if wanted == codes or count["full"] >= finals:
            break
        codes = wanted
    if wanted != codes:
        log("  the last run through the multiplexers moved the rest point; its taps are kept")
    return {"trim_r": codes["ref"], "trim_f": codes["fb"], "taps": taps, "measured": measured,
            "step_r": unit_delay(step["ref"]), "step_f": unit_delay(step["fb"]), "runs": count}


def rest_code(taps, period, code, step, line):
    """Code where the line's LMS drive changes sign, coarse moves included.

    Taps of the other fine codes of the same coarse setting are predicted from the measured ones
    and the per-tap fine step. With no sign change in the fine range, coarse moves one step that
    way and fine is recentred, as the logic does.
    """
    which = 1 if line == "ref" else 0
    coarse = code >> 5
    drive = []
    for fine in range(32):
        moved = dict(taps)
        moved[line] = taps[line] + step * (trim_code(coarse, fine) - code)
        drive.append(drives(moved, period)[which])
    drive = np.array(drive)
    # a longer delay raises the trim_f drive and lowers the trim_r drive
    if line == "ref":
        drive = -drive
    crossing = np.nonzero((drive[:-1] <= 0) & (drive[1:] > 0))[0]
    if len(crossing):
        fine = crossing[0] + (0 if abs(drive[crossing[0]]) <= abs(drive[crossing[0] + 1]) else 1)
        return trim_code(coarse, int(fine))
    if drive[-1] <= 0:
        return trim_code(coarse + 1, 16) if coarse < 7 else trim_code(7, 31)
    return trim_code(coarse - 1, 16) if coarse > 0 else trim_code(0, 0)


# ---------------------------------------------------------------- detector
def decide(where, trim_r, trim_f, folder, name, lead, delta, bias="block"):
    """One decision with fb_d moved `delta` after ref_d, both lines on tap 0.

    lead is the fb pin skew that puts fb_d onto ref_d. A period with fb far late goes first, so
    early rises when the decision is early. Returns the time from ref_d to fb_d, the decision
    (1 early) and, for an early decision, the time from ref_d to early.
    """
    cycles = [(0, 0, lead + 200e-12), (0, 0, lead + delta)]
    waves = simulate(where, trim_r, trim_f, cycles, folder, name, bias, stop=START + PERIOD + 3e-9)
    vdd, time = where["vdd"], waves["time"]
    ref_d = edges(waves, vdd, 2, "ref_d")
    fb_d = edges(waves, vdd, 2, "fb_d")
    settle = ref_d[1] + 2e-9
    early = np.interp(settle, time, waves["early"]) > vdd / 2
    late = np.interp(settle, time, waves["late"]) > vdd / 2
    before = np.interp(ref_d[1], time, waves["late"]) > vdd / 2
    if early == late or not before:
        raise spice.SimulationError(f"{name}: early and late are not complementary")
    rose = crossing(time, waves["early"], vdd / 2, ref_d[1], settle) if early else None
    return {"delta": fb_d[1] - ref_d[1], "early": int(early), "resolve": None if rose is None else rose - ref_d[1]}


def detector(where, trim_r, trim_f, folder, lead, span=16e-12, resolution=0.5e-12, bias="block", log=print):
    """Detector offset by bisection: fb_d minus ref_d where the decision turns from early to late.

    Also returns the slowest early decision met, which is the one nearest the offset.
    """
    low = decide(where, trim_r, trim_f, folder, "detector_0", lead, -span, bias)
    high = decide(where, trim_r, trim_f, folder, "detector_1", lead, span, bias)
    if not (low["early"] and not high["early"]):
        raise spice.SimulationError(f"the decision does not turn within +-{span * 1e12:.0f} ps")
    low["asked"], high["asked"] = -span, span
    slowest = low["resolve"]
    count = 2
    while high["asked"] - low["asked"] > resolution:
        asked = (low["asked"] + high["asked"]) / 2
        result = decide(where, trim_r, trim_f, folder, f"detector_{count}", lead, asked, bias)
        result["asked"] = asked
        count += 1
        log(f"  detector: fb_d {result['delta'] * 1e12:+.2f} ps after ref_d, "
            f"{'early' if result['early'] else 'late'}")
        if result["early"]:
            low = result
            slowest = max(slowest, result["resolve"])
        else:
            high = result
    return {"offset": (low["delta"] + high["delta"]) / 2, "resolve": slowest, "runs": count}
