# ----------------------------------------------------------------------------
# dline.py  delay-line tap measurement and trim calibration
# ----------------------------------------------------------------------------
import math
import numbers
import os
import re
import subprocess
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
EDGE = 100e-12
START = 2e-9
# A probe stops before ref falls: the reset edges that follow cost 40 % of its time points and
# give no tap delay. At 300 ps an element (ss at -40 C) the edge leaves tap 22 after 7.2 ns.
PROBE_SPAN = REF_HIGH - EDGE
DCO_PERIOD = 1 / 600e6

# div stays high for two DCO periods and ld follows div by 4.3 of them (divider bench, 4.27 to 4.33)
DIV_WIDTH = 2
LD_DELAY = 4.3

# The fb source leads by the kit buffer's delay, so both pins switch together at zero skew.
KIT_DELAY = 60e-12

# trtol=1 keeps the slow starved ramps within about 0.4 % of a 1 ps step run
# KLU takes a quarter off these decks with the same time points and tap delays to 1e-16 s, and
# finds the operating point at tt, ss and ff. It stalled only on the loop's transistor deck.
TRAN = ".tran 5p {stop:.6g} 0 200p"
TRTOL = 1
OPTIONS = f"method=trap trtol={TRTOL} klu"

# A periodic run goes back to the default truncation tolerance from just before ref falls until
# just before its next rise. The reset edges then take 140 time points a period instead of 340,
# and the next period's tap delays move by under 0.01 ps. Device bypass was tried and moved them
# by up to 1.8 ps, and trtol=20 by 0.12 ps.
LOOSE_TRTOL = 7
LOOSE_AFTER = REF_HIGH - 0.5e-9
LOOSE_UNTIL = PERIOD - 1e-9

# A probe stops once the last tap of both lines has passed this share of the supply.
PROBE_DONE = 0.75

# Detector time error in lock (integer channel). It smooths the sign of each decision the way
# the loop's own noise does, so the correlations below are the ones that the LMS averages.
SIGMA_T = 7e-12

KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)

# ---------------------------------------------------------------- trim codes
# A coarse step adds the diode width of this many fine steps (circuits/cancel.spice, cancel_trim).
COARSE_UNITS = 22


def integer(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} {value!r} is not a whole code")
    return int(value)


def trim_code(coarse, fine):
    coarse, fine = integer(coarse, "coarse trim"), integer(fine, "fine trim")
    if not (0 <= coarse <= 7 and 0 <= fine <= 31):
        raise ValueError(f"trim {coarse}/{fine} is outside 0..7/0..31")
    return 32 * coarse + fine


def split(code, bits):
    code = integer(code, "code")
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"code {code} does not fit {bits} bits")
    return [(code >> bit) & 1 for bit in range(bits - 1, -1, -1)]


def width(code):
    """Trim diode width of a code, in fine steps."""
    code = integer(code, "trim code")
    return COARSE_UNITS * (code >> 5) + (code & 31)


WIDTHS = np.array([width(code) for code in range(256)], dtype=float)

# ---------------------------------------------------------------- typical trim curves
# Unit delay (t0, a, b) against trim width w without mismatch, t0 + a w / (w + b) with w in fine
# steps, fitted to the bench's probes at each corner (within 0.3 ps from code 0 to 255). A curve
# places a search's first probe, which the search then moves onto the line's own probes, and
# gives the fine step where those probes span less than a coarse setting. A mismatch sample,
# which probes no range ends, starts from it. A corner without a curve takes the shape SHAPE
# through its own range ends.
TYPICAL = {
    "tt": {"ref": (47.6e-12, 164.5e-12, 212.0), "fb": (47.6e-12, 174.1e-12, 224.0)},
    "ss": {"ref": (58.5e-12, 118.8e-12, 191.0), "fb": (58.6e-12, 118.2e-12, 184.0)},
}
SHAPE = 200.0
BENDS = np.append(np.geomspace(20.0, 1e5, 200), math.inf)
FIT_SPAN = 31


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
def deck(where, trim_r, trim_f, cycles, folder, bias="block", probes=(), stop=None, dco_period=None, control=True,
         loose=()):
    """The cancel block driven as in the loop.

    cycles: (nr, nf, skew) for each reference period, where skew delays the fb edge. The first
    period is a warm-up and is not measured. With dco_period set, fb is as wide as div and the
    selects move at ld of the period before; without it fb is FB_HIGH wide and the selects move
    at the same time after a DCO period of 600 MHz. With control off the deck ends after its
    .tran card, for a Session to run. loose: (start, end) stretches run at LOOSE_TRTOL, the last
    end None for the rest of the run.
    """
    vdd = where["vdd"]
    stop = stop or START + PERIOD * len(cycles)
    dco = dco_period or DCO_PERIOD
    high = DIV_WIDTH * dco if dco_period else FB_HIGH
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
        fb += [(u, 0.0), (u + EDGE, vdd), (u + high, vdd), (u + high + EDGE, 0.0)]
    lines += [f"Vref  rs   0 PWL({pwl(ref)})",
              "Rref  rs   ref 50",
              "Cref  ref  0 25f",
              f"Vfb   fs   0 PWL({pwl(fb)})",
              "Xfb   fs 0 0 vkit vkit fb sky130_fd_sc_hd__buf_2",
              "Cfb   fb   0 8f", ""]

    # selects through kit buffers, moved at ld
    for name, bits, index in (("nr", 3, 0), ("nf", 5, 1)):
        for bit in range(bits):
            level = [(0.0, vdd * split(cycles[0][index], bits)[bit])]
            for k in range(1, len(cycles)):
                t = START + (k - 1) * PERIOD + cycles[k - 1][2] + LD_DELAY * dco
                old = vdd * split(cycles[k - 1][index], bits)[bit]
                new = vdd * split(cycles[k][index], bits)[bit]
                level += [(t, old), (t + EDGE, new)]
            pin = f"{name}{bits - 1 - bit}"
            lines += [f"V{pin} s{pin} 0 PWL({pwl(level)})",
                      f"X{pin} s{pin} 0 0 vkit vkit {pin} sky130_fd_sc_hd__buf_2",
                      f"C{pin} {pin} 0 19f"]
    lines.append("")

    # static trims through 1 kohm, in place of the logic's output cells
    # Each bit has its own source, so that a session can alter the trims without reading the deck again.
    for pin, level in trim_levels(vdd, trim_r, trim_f).items():
        lines += [f"V{pin} s{pin} 0 {level:g}", f"R{pin} s{pin} {pin} 1k", f"C{pin} {pin} 0 19f"]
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

    saved = vectors(probes)
    lines += [f".option {OPTIONS}",
              spice.TRAN_OPTIONS,
              TRAN.format(stop=stop)]
    if control:
        lines += [".control",
                  f"save {saved}",
                  *tolerance_steps(loose, stop),
                  "set wr_singlescale",
                  "wrdata waves.txt " + saved,
                  ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def tolerance_steps(loose, stop):
    """Control lines that run the transient, at LOOSE_TRTOL inside each loose stretch.

    Each switch stops the run at its time, changes trtol and resumes. "delete all" also drops the
    save list, which the running analysis has already taken.
    """
    switches = []
    for start, end in loose:
        switches.append((start, LOOSE_TRTOL))
        if end is not None:
            switches.append((end, TRTOL))
    times = [0.0] + [time for time, _ in switches] + [stop]
    if any(later <= earlier for earlier, later in zip(times, times[1:])) or \
            any(end is None for _, end in loose[:-1]):
        raise ValueError("loose stretches must follow each other inside the run")
    steps = []
    for index, (time, trtol) in enumerate(switches):
        steps += [f"stop when time > {time:.6g}", "resume" if index else "run", "delete all", f"option trtol={trtol:g}"]
    return steps + ["resume" if switches else "run"]


def reset_stretches(count):
    """Loose stretches of a run of count periods: each reset, and the last period's to the end."""
    return [(START + k * PERIOD + LOOSE_AFTER, START + k * PERIOD + LOOSE_UNTIL if k < count - 1 else None)
            for k in range(count)]


def trim_levels(vdd, trim_r, trim_f):
    """Source level of every trim pin, MSB first."""
    levels = {}
    for name, code in (("trim_r", trim_r), ("trim_f", trim_f)):
        for bit, value in zip(range(7, -1, -1), split(code, 8)):
            levels[f"{name}{bit}"] = vdd * value
    return levels


def vectors(probes=()):
    return " ".join(["v(ref) v(fb) v(ref_d) v(fb_d) v(early) v(late) i(vdut)"]
                    + [f"v(xdut.{node})" for node in probes])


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


def window(waves, period):
    return (waves["time"] >= START + period * PERIOD - 1e-9) & (waves["time"] < START + (period + 1) * PERIOD - 1e-9)


def rises(waves, vdd, period, name, level=None):
    """Rising crossings of name in one reference period; the selects change inside it."""
    above = waves[name][window(waves, period)] >= (vdd / 2 if level is None else level)
    return int(np.count_nonzero(~above[:-1] & above[1:]))


def toggles(waves, vdd, period, name):
    above = waves[name][window(waves, period)] >= vdd / 2
    return int(np.count_nonzero(above[:-1] != above[1:]))


def extra_edges(waves, vdd, periods):
    """Edges beyond those of a clean period, from period 1 on.

    ref_d and fb_d must rise once a period, counted at a quarter of the supply so that a runt
    shows too, and early and late may each move once, when the decision changes.
    """
    extra = 0
    for k in range(1, periods):
        extra += sum(abs(rises(waves, vdd, k, name, vdd / 4) - 1) for name in ("ref_d", "fb_d"))
        extra += sum(max(0, toggles(waves, vdd, k, name) - 1) for name in ("early", "late"))
    return extra


def simulate(where, trim_r, trim_f, cycles, folder, name, bias, probes=(), stop=None, **options):
    table = Path(folder) / "waves.txt"
    kept = Path(folder) / f"{name}.txt"
    for old in (table, kept):
        old.unlink(missing_ok=True)
    spice.run(deck(where, trim_r, trim_f, cycles, folder, bias, probes, stop, **options), folder, name)
    if table.is_file():
        table.replace(kept)
    return load(kept, probes)


# ---------------------------------------------------------------- tap delays
def tap_order(count):
    """0, last, 1, last - 1, ...: every tap once, with the select jumping across the tree."""
    order = []
    for k in range((count + 1) // 2):
        order += [k] if k == count - 1 - k else [k, count - 1 - k]
    return order


def measure(where, trim_r, trim_f, folder, name, ref_taps=None, fb_taps=None, bias="block", dco_period=None):
    """Delays from the ref and fb pins to ref_d and fb_d, one tap of each line a period.

    Returns {"ref": {tap: delay}, "fb": {tap: delay}, "skew": fb pin minus ref pin at zero skew,
    "supply": mean block current, "extra_edges": count}, in seconds and amperes. A tap met more
    than once is averaged. dco_period gives fb the width of div and moves the selects at ld.
    """
    ref_taps = tap_order(REF_TAPS) if ref_taps is None else list(ref_taps)
    fb_taps = tap_order(FB_TAPS) if fb_taps is None else list(fb_taps)
    count = max(len(ref_taps), len(fb_taps))
    pairs = [(ref_taps[k % len(ref_taps)], fb_taps[k % len(fb_taps)], 0.0) for k in range(count)]
    cycles = [pairs[-1]] + pairs
    dco = dco_period or DCO_PERIOD
    if LD_DELAY * dco >= LOOSE_AFTER or DIV_WIDTH * dco + EDGE >= LOOSE_AFTER:
        raise ValueError(f"ld of a {dco * 1e9:.3g} ns DCO period falls in the loose stretch")
    waves = simulate(where, trim_r, trim_f, cycles, folder, name, bias, dco_period=dco_period,
                     loose=reset_stretches(len(cycles)))
    vdd = where["vdd"]
    ref_pin = edges(waves, vdd, len(cycles), "ref")[1:]
    fb_pin = edges(waves, vdd, len(cycles), "fb")[1:]
    ref = edges(waves, vdd, len(cycles), "ref_d")[1:] - ref_pin
    fb = edges(waves, vdd, len(cycles), "fb_d")[1:] - fb_pin
    result = {"ref": {}, "fb": {}, "skew": float(np.mean(fb_pin - ref_pin)),
              "extra_edges": extra_edges(waves, vdd, len(cycles))}
    for line, delays, index in (("ref", ref, 0), ("fb", fb, 1)):
        for tap in sorted({pair[index] for pair in pairs}):
            result[line][tap] = float(np.mean([d for d, pair in zip(delays, pairs) if pair[index] == tap]))
    inside = (waves["time"] >= START + PERIOD) & (waves["time"] < START + PERIOD * len(cycles))
    charge = np.trapezoid(waves["idd"][inside], waves["time"][inside])
    result["supply"] = float(-charge / (PERIOD * count))
    return result


def internal(waves, vdd, period, name):
    """Tap delays inside the block (no multiplexer) from one period of a run that saved every tap."""
    start = START + period * PERIOD - 1e-9
    times = {}
    for node in ("ref", "fb") + tuple(f"rn{k}" for k in range(REF_TAPS)) + tuple(f"fn{k}" for k in range(FB_TAPS)):
        times[node] = crossing(waves["time"], waves[node], vdd / 2, start, start + PERIOD)
        if times[node] is None:
            raise spice.SimulationError(f"{node} has no rising edge in period {period} of {name}")
    return {"ref": np.array([times[f"rn{k}"] - times["ref"] for k in range(REF_TAPS)]),
            "fb": np.array([times[f"fn{k}"] - times["fb"] for k in range(FB_TAPS)])}


NODES = tuple(f"rn{k}" for k in range(REF_TAPS)) + tuple(f"fn{k}" for k in range(FB_TAPS))


def probe(where, trim_r, trim_f, folder, name, bias="block"):
    """Every tap of both lines from one edge, read at the taps inside the block (no multiplexer).

    The edge starts from the operating point and the run stops once it has left the lines, so a
    probe costs a tenth of measure(). Returns arrays of tap delays from the pins.
    """
    waves = simulate(where, trim_r, trim_f, [(0, 0, 0.0)], folder, name, bias, NODES, START + PROBE_SPAN)
    return internal(waves, where["vdd"], 0, name)


class Session:
    """Probes in one ngspice process, which reads the probe deck once and alters the trims for each.

    Reading the deck and expanding the kit's devices takes 4 to 6 s of a probe's 25 to 30 s at tt,
    and a bench makes ten or more probes. Each probe keeps its own waveform table and log in the
    folder. Use it as a context manager.
    """

    def __init__(self, where, folder, bias="block"):
        self.where, self.folder, self.count = where, Path(folder), 0
        self.folder.mkdir(parents=True, exist_ok=True)
        text = deck(where, 0, 0, [(0, 0, 0.0)], self.folder, bias, NODES, START + PROBE_SPAN, control=False)
        (self.folder / "session.sp").write_text(text)
        self.process = subprocess.Popen(["ngspice", "-p", "session.sp"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set noaskquit", "set wr_singlescale", name="session")

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.communicate("quit\n")
            except OSError:
                self.process.kill()
                self.process.wait()

    def command(self, *lines, name):
        """Send the lines, wait for ngspice to echo a marker, and keep what it printed as NAME.log."""
        if self.process.poll() is not None:
            raise spice.SimulationError(f"{self.folder}: the ngspice session has ended")
        marker = f"session-done-{name}"
        try:
            self.process.stdin.write("\n".join(lines + (f"echo {marker}",)) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise spice.SimulationError(f"{self.folder}: the ngspice session does not take commands") from None
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise spice.SimulationError(f"{self.folder}: ngspice stopped during {name}")
            if line.strip() == marker:
                break
            printed.append(line)
        log = "".join(printed)
        (self.folder / f"{name}.log").write_text(log)
        bad = [match.group(0) for match in spice.ERROR.finditer(log)]
        if bad:
            raise spice.SimulationError(f"{self.folder / name}: {bad[:2]}")
        return log

    def probe(self, trim_r, trim_f, name):
        """As probe(): every tap of both lines from one edge, at these trims.

        The run stops once the fb line's last tap has risen, and goes on until the ref line's
        last tap has risen too where that one is later (a slow ref code beside a fast fb code).
        A run that reaches its end first leaves the missing edge for internal() to refuse.
        """
        self.count += 1
        name = f"{self.count:02d}_{name}"
        table = self.folder / f"{name}.txt"
        table.unlink(missing_ok=True)
        vdd = self.where["vdd"]
        done = PROBE_DONE * vdd
        last = {"ref": f"v(xdut.rn{REF_TAPS - 1})", "fb": f"v(xdut.fn{FB_TAPS - 1})"}
        levels = trim_levels(vdd, trim_r, trim_f)
        alters = [f"alter v{pin} dc = {level:g}" for pin, level in levels.items()]
        log = self.command(*alters, f"save {vectors(NODES)}", f"stop when {last['fb']} > {done:g}", "run",
                           "delete all", *(f"print {node}[length(time)-1]" for node in last.values()),
                           name=name)
        reached = {}
        for line, node in last.items():
            found = re.search(rf"^{re.escape(node)}\[length\(time\)-1\]\s*=\s*(\S+)", log, re.M | re.I)
            if not found:
                raise spice.SimulationError(f"{self.folder / name}: ngspice gave no last value of {node}")
            reached[line] = float(found.group(1)) > done
        if reached["fb"] and not reached["ref"]:
            self.command(f"stop when {last['ref']} > {done:g}", "resume", "delete all", name=f"{name}_ref")
        self.command(f"wrdata {table.name} {vectors(NODES)}", "destroy all", name=f"{name}_table")
        return internal(load(table, NODES), vdd, 0, name)


def full(measured):
    """Arrays of every tap, as error() needs them."""
    return {"ref": np.array([measured["ref"][n] for n in range(REF_TAPS)]),
            "fb": np.array([measured["fb"][n] for n in range(FB_TAPS)])}


def unit_delay(delays):
    """Least-squares slope of delay against tap number, from a {tap: delay} map or an array."""
    if isinstance(delays, dict):
        taps = np.array(sorted(delays), dtype=float)
        values = np.array([delays[n] for n in sorted(delays)], dtype=float)
    else:
        values = np.asarray(delays, dtype=float)
        taps = np.arange(len(values), dtype=float)
    if len(values) < 2:
        raise ValueError(f"a unit delay needs two taps or more, not {len(values)}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a tap delay is not a finite number")
    return float(np.polyfit(taps, values, 1)[0])


# ---------------------------------------------------------------- cancellation error
def added_delay(taps, q=Q, r=R):
    fb, ref = np.asarray(taps["fb"], dtype=float), np.asarray(taps["ref"], dtype=float)
    if not (np.all(np.isfinite(fb)) and np.all(np.isfinite(ref))):
        raise ValueError("a tap delay is not a finite number")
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
    e = np.asarray(e, dtype=float)
    if not len(e) or not np.all(np.isfinite(e)):
        raise ValueError("decisions need a finite, non-empty error")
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


# ---------------------------------------------------------------- trim table
def interpolate(samples, code):
    """Unit delay of a line at code, linear in diode width between its sampled codes."""
    codes = sorted(samples, key=width)
    return float(np.interp(width(code), [width(c) for c in codes], [unit_delay(samples[c]) for c in codes]))


def curve(shape, widths):
    """Unit delay t0 + a w / (w + b) of a curve (t0, a, b) at trim widths w; t0 + a w where b is infinite."""
    t0, a, b = shape
    widths = np.asarray(widths, dtype=float)
    return t0 + a * widths if math.isinf(b) else t0 + a * widths / (widths + b)


def rise(shape, here):
    """Unit delay added by one fine step of width at width here, on a curve."""
    _, a, b = shape
    return a if math.isinf(b) else a * b / (here + b) ** 2


def typical(where, samples, line):
    """Typical curve of the corner for a line, or else the typical shape through its range ends."""
    known = TYPICAL.get(where["name"], {}).get(line)
    if known:
        return known
    if 0 not in samples or 255 not in samples:
        raise ValueError(f"the {line} line has no typical curve at {where['name']} and was not probed at 0 and 255")
    low, high = unit_delay(samples[0]), unit_delay(samples[255])
    end = width(255)
    return (low, (high - low) * (end + SHAPE) / end, SHAPE)


def fitted(samples, shape):
    """The curve through a line's samples, its bend b chosen on a grid or infinite, or shape itself
    while the samples hold fewer than three trim widths or span less than a coarse setting.

    Adjacent fine codes differ by 0.1 to 0.5 ps where their mean step is 0.36 ps, so a curve bent
    to fit samples a few codes apart would follow those differences.
    """
    widths = np.array([width(code) for code in samples], dtype=float)
    if len(set(widths)) < 3 or np.ptp(widths) < FIT_SPAN:
        return shape
    taus = np.array([unit_delay(taps) for taps in samples.values()])
    best = None
    for bend in BENDS:
        basis = np.column_stack([np.ones_like(widths), widths if math.isinf(bend) else widths / (widths + bend)])
        (t0, a), *_ = np.linalg.lstsq(basis, taus, rcond=None)
        error = float(np.sum((basis @ (t0, a) - taus) ** 2))
        if best is None or error < best[0]:
            best = (error, (float(t0), float(a), float(bend)))
    return best[1]


def predict(samples, shape=None):
    """Unit delay of a line at every code: the shape moved onto each sampled code, its offsets
    linear in width between them. With no shape, the linear interpolation of the samples."""
    base = np.zeros(256) if shape is None else curve(shape, WIDTHS)
    if not samples:
        if shape is None:
            raise ValueError("a prediction needs a shape or a sampled code")
        return base
    widths = sorted({width(code) for code in samples})
    offsets = [np.mean([unit_delay(samples[code]) - base[code] for code in samples if width(code) == here])
               for here in widths]
    return base + np.interp(WIDTHS, widths, offsets)


def bracket(samples, target):
    """Widths of the sampled codes just below and just above target, None for a side without one."""
    taus = {code: unit_delay(taps) for code, taps in samples.items()}
    below = [code for code in taus if taus[code] <= target]
    above = [code for code in taus if taus[code] >= target]
    low = width(max(below, key=lambda code: taus[code])) if below else None
    high = width(min(above, key=lambda code: taus[code])) if above else None
    return low, high


def nearest(samples, target, shape=None):
    """Code whose predicted unit delay lies nearest target, kept inside the bracket of the samples."""
    tau = predict(samples, shape)
    low, high = bracket(samples, target) if samples else (None, None)
    codes = range(256)
    if low is not None and high is not None and low <= high:
        codes = [code for code in codes if low <= WIDTHS[code] <= high]
    return min(codes, key=lambda code: (abs(tau[code] - target), code))


def search(samples, targets, shapes, read, probes):
    """Codes nearest each line's target from at most `probes` runs, each probing both lines.

    Every run puts each line at the code its prediction places nearest its target, and the search
    ends once both predictions fall on probed codes. A line still open when the runs are spent
    keeps the probed code nearest its target.
    """
    def wanted():
        return {line: nearest(samples[line], targets[line], fitted(samples[line], shapes[line])) for line in targets}

    for _ in range(probes):
        codes = wanted()
        if all(codes[line] in samples[line] for line in codes):
            return codes
        read(codes)
    codes = wanted()
    for line in targets:
        code = codes[line]
        if code not in samples[line]:
            code = min(samples[line], key=lambda c: (abs(unit_delay(samples[line][c]) - targets[line]), c))
        codes[line] = code
    return codes


def slope(samples, code, shape=None):
    """Unit delay added by one fine step at code, on the curve fitted() to the line's samples, or
    on the straight line through the outermost sampled widths where there is no curve."""
    found = fitted(samples, shape)
    if found is not None:
        return float(rise(found, width(code)))
    if len({width(c) for c in samples}) < 2:
        raise ValueError("a fine slope needs two sampled codes")
    low, high = min(samples, key=width), max(samples, key=width)
    return (unit_delay(samples[high]) - unit_delay(samples[low])) / (width(high) - width(low))


def trim_figures(samples):
    """Range of each line and, where both ends of a coarse step were probed, the fine range of
    the lower setting over that step and the mean fine step."""
    figures = {}
    for line, key in (("r", "ref"), ("f", "fb")):
        tau = {code: unit_delay(taps) for code, taps in samples[key].items()}
        if 0 not in tau or 255 not in tau:
            raise ValueError(f"the {key} line was not probed at code 0 and 255")
        overlap = [tau[trim_code(n, 31)] - tau[trim_code(n + 1, 0)] for n in range(7)
                   if trim_code(n, 31) in tau and trim_code(n + 1, 0) in tau]
        steps = [(tau[trim_code(n, 31)] - tau[trim_code(n, 0)]) / 31 for n in range(8)
                 if trim_code(n, 31) in tau and trim_code(n, 0) in tau]
        figures[line] = {"low": tau[0], "high": tau[255],
                         "overlap": min(overlap) if overlap else math.nan,
                         "step": max(steps) if steps else math.nan}
    return figures


def setting_step(samples, code):
    """Mean fine step of a line over the coarse setting of code, from the setting's two ends."""
    coarse = integer(code, "trim code") >> 5
    low, high = trim_code(coarse, 0), trim_code(coarse, 31)
    if low not in samples or high not in samples:
        raise ValueError(f"coarse setting {coarse} was not probed at both ends")
    return (unit_delay(samples[high]) - unit_delay(samples[low])) / 31


def miss(figures, period):
    """How far the wanted unit delays of a DCO period lie outside the trim range of either line."""
    wanted = {"r": 7 * period / 128, "f": period / 16}
    return max(max(0.0, figures[line]["low"] - wanted[line], wanted[line] - figures[line]["high"])
               for line in wanted)


def tap_step(taps, slope):
    """Per-tap change of a line's taps for one fine step: every element grows by the same share."""
    taps = np.asarray(taps, dtype=float)
    return (taps - taps[0]) * slope / unit_delay(taps)


# ---------------------------------------------------------------- calibration
def calibrate(where, period, folder, bias="block", log=print, probes=4, finals=4, samples=None, paths=None,
              detector=True, timing=None, through=False, ends=True, session=None, spare=None):
    """Trims at which the loop's sign-LMS comes to rest for the DCO period `period` (seconds).

    Probe runs read both lines inside the block: first at codes 0 and 255 (unless samples holds
    earlier probes of the same corner, or ends is off and the corner has typical curves), then by
    search() for the code of each line nearest its target (T_v/16, 7 T_v/128), in at most
    `probes` runs. One run through the multiplexers at those codes gives each tap's path delay
    beyond its tap (skipped when paths holds them from the same corner). From there each line
    moves to the fine code where the predicted LMS drive of the taps through the multiplexers
    changes sign, with a probe at every new code, until the rest point repeats or `finals` probes
    are spent. samples and paths are updated in place. timing: the DCO period whose div width and
    ld time the run through the multiplexers takes (default period). With through off (the
    default, for the loop's fits) that run is left out and the paths count as equal, which saves
    most of the time, and the detector takes its lead from a short run on tap 0 of both lines.
    The probes run in `session`, or in a Session of their own in the folder. spare(line, code)
    names codes that the caller will probe anyway: a run that leaves one line at a probed code
    takes the first of them that is still unprobed for that line instead.
    """
    folder = Path(folder)
    count = {"probe": 0, "search": 0, "rest": 0, "full": 0}
    samples = {"ref": {}, "fb": {}} if samples is None else samples
    targets = {"ref": 7 * period / 128, "fb": period / 16}
    own = session is None
    session = Session(where, folder, bias) if own else session
    try:
        def read(codes, stage=None):
            count["probe"] += 1
            if stage:
                count[stage] += 1
            codes, spent = dict(codes), {"ref": "", "fb": ""}
            for line in codes:
                idle = codes[line] in samples[line]
                unprobed = [code for code in (spare(line, codes[line]) if spare and idle else ())
                            if code not in samples[line]]
                if unprobed:
                    codes[line], spent[line] = unprobed[0], " (spare)"
            taps = session.probe(codes["ref"], codes["fb"], f"probe_{count['probe']}")
            for line in codes:
                samples[line][codes[line]] = taps[line]
            log(f"  probe {count['probe']}: trim_r {codes['ref'] >> 5}/{codes['ref'] & 31} "
                f"tau_r {unit_delay(taps['ref']) * 1e12:.2f} ps{spent['ref']}, "
                f"trim_f {codes['fb'] >> 5}/{codes['fb'] & 31} "
                f"tau_f {unit_delay(taps['fb']) * 1e12:.2f} ps{spent['fb']}")

        # range ends, then the nearest code of each line
        known = all(TYPICAL.get(where["name"], {}).get(line) for line in targets)
        if ends or not known:
            for code in (0, 255):
                if code not in samples["ref"] or code not in samples["fb"]:
                    read({"ref": code, "fb": code})
        shapes = {line: typical(where, samples[line], line) for line in targets}
        codes = search(samples, targets, shapes, lambda codes: read(codes, "search"), probes)

        # path delay of every tap through its multiplexer
        if not through:
            measured = measure(where, codes["ref"], codes["fb"], folder, "lead", ref_taps=[0], fb_taps=[0],
                               bias=bias, dco_period=timing or period)
            paths = {"ref": np.zeros(REF_TAPS), "fb": np.zeros(FB_TAPS), "measured": measured}
        elif paths is None or not paths:
            count["full"] += 1
            measured = measure(where, codes["ref"], codes["fb"], folder, "taps", bias=bias,
                               dco_period=timing or period)
            through = full(measured)
            paths = {} if paths is None else paths
            for line in codes:
                paths[line] = through[line] - samples[line][codes[line]]
            paths["measured"] = measured
            log(f"  taps through the multiplexers: residual {residual(through, period) * 1e12:.2f} ps, "
                f"{measured['extra_edges']} extra edges")

        # rest point of the LMS on the taps through the multiplexers
        finished, seen, repeated = [], set(), False
        while True:
            taps = {line: samples[line][codes[line]] + paths[line] for line in codes}
            step = {line: tap_step(taps[line], slope(samples[line], codes[line], shapes[line])) for line in codes}
            distance = sum(rest_distance(taps, period, codes[line], step[line], line) for line in codes)
            finished.append((distance, dict(codes), taps))
            seen.add((codes["ref"], codes["fb"]))
            wanted = {line: rest_code(taps, period, codes[line], step[line], line) for line in codes}
            log(f"  rest: trim_r {codes['ref'] >> 5}/{codes['ref'] & 31}, "
                f"trim_f {codes['fb'] >> 5}/{codes['fb'] & 31}, "
                f"residual {residual(taps, period) * 1e12:.2f} ps, {distance:.2f} steps from rest")
            repeated = wanted == codes
            if repeated or (wanted["ref"], wanted["fb"]) in seen:
                break
            if any(wanted[line] not in samples[line] for line in wanted):
                if count["rest"] >= finals:
                    break
                read(wanted, "rest")
            codes = wanted
        if not repeated:
            log("  the rest point did not repeat; the code nearest its rest point is kept")
        distance, codes, taps = min(finished, key=lambda run: run[0])

        result = {"trim_r": codes["ref"], "trim_f": codes["fb"],
                  "tau_r_s": unit_delay(taps["ref"]), "tau_f_s": unit_delay(taps["fb"]),
                  "tap_r_s": [float(x) for x in taps["ref"]], "tap_f_s": [float(x) for x in taps["fb"]],
                  "step_r": slope(samples["ref"], codes["ref"], shapes["ref"]),
                  "step_f": slope(samples["fb"], codes["fb"], shapes["fb"]),
                  "rest_repeated": int(repeated), "rest_distance": distance,
                  "extra_edges": paths["measured"]["extra_edges"], "measured": paths["measured"],
                  "taps": taps, "samples": samples, "paths": paths, "runs": count}
        shared = sorted(set(samples["ref"]) | set(samples["fb"]))
        result["trim_table"] = {"trim": shared,
                                "tau_r_s": [interpolate(samples["ref"], code) for code in shared],
                                "tau_f_s": [interpolate(samples["fb"], code) for code in shared]}

        if detector:
            measured = paths["measured"]
            lead = -(measured["skew"] + measured["fb"][0] - measured["ref"][0])
            decision = globals()["detector"](where, codes["ref"], codes["fb"], folder, lead, span=8e-12,
                                             resolution=2e-12, bias=bias, log=log)
            result["saff_offset_s"] = decision["offset"]
            result["saff_resolve_s"] = decision["resolve"]
            count["detector"] = decision["runs"]
    finally:
        if own:
            session.close()
    log(f"  {count['search']} search and {count['rest']} rest probes")
    return result


def coarse_codes(code):
    """Ends of the code's coarse setting and the near ends of its neighbours."""
    coarse = integer(code, "trim code") >> 5
    ends = {trim_code(coarse, 0), trim_code(coarse, 31)}
    ends |= {trim_code(coarse - 1, 31)} if coarse > 0 else set()
    ends |= {trim_code(coarse + 1, 0)} if coarse < 7 else set()
    return ends


def coarse_ends(where, samples, codes, folder, bias="block", session=None):
    """Probe the ends of each coarse setting in use and the near ends of its neighbours.

    codes: {line: [trim codes]}. Both lines are probed in the same runs, each at its own code,
    in `session` when given. Returns the number of runs.
    """
    wanted = {}
    for line, chosen in codes.items():
        ends = set().union(*(coarse_codes(code) for code in chosen))
        wanted[line] = sorted(ends - set(samples[line]))
    if not any(wanted.values()):
        return 0
    runs = max(len(ends) for ends in wanted.values())
    for k in range(runs):
        pair = {line: ends[k % len(ends)] if ends else codes[line][0] for line, ends in wanted.items()}
        if session is None:
            taps = probe(where, pair["ref"], pair["fb"], folder, f"ends_{k}", bias)
        else:
            taps = session.probe(pair["ref"], pair["fb"], f"ends_{k}")
        for line in pair:
            samples[line][pair[line]] = taps[line]
    return runs


def drive_curve(taps, period, code, step, line):
    """LMS drive of one line over the fine codes of its coarse setting, made to rise with the delay.

    Taps of the other codes are predicted from the measured ones and the per-tap fine step.
    """
    which = 1 if line == "ref" else 0
    drive = []
    for fine in range(32):
        moved = dict(taps)
        moved[line] = np.asarray(taps[line], dtype=float) + step * (trim_code(code >> 5, fine) - code)
        drive.append(drives(moved, period)[which])
    # a longer delay raises the trim_f drive and lowers the trim_r drive
    return -np.array(drive) if line == "ref" else np.array(drive)


def rest_distance(taps, period, code, step, line):
    """Distance in fine steps from the code to where the line's drive crosses zero."""
    drive = drive_curve(taps, period, code, step, line)
    fine = code & 31
    low, high = max(0, fine - 1), min(31, fine + 1)
    slope = (drive[high] - drive[low]) / (high - low)
    return abs(drive[fine] / slope) if slope > 0 else 32.0


def rest_code(taps, period, code, step, line):
    """Code where the line's LMS drive changes sign, coarse moves included.

    With no sign change in the fine range, coarse moves one step that way and fine is
    recentred, as the logic does.
    """
    coarse = integer(code, "trim code") >> 5
    drive = drive_curve(taps, period, code, step, line)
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
