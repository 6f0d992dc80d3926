# ----------------------------------------------------------------------------
# measure.py  edge, frequency, phase, pulse and power figures
# ----------------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape: {time.shape} against {value.shape}")
    if time.size < 2:
        raise MeasureError("a trace needs two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the trace holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the trace")
    return time, value


# ---------------------------------------------------------------- edges
def crossings(time, value, level, edge="rise"):
    """Times at which the trace crosses level, rising or falling, by linear interpolation."""
    time, value = _trace(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def mean_frequency(edges):
    """Mean frequency of a train of like edges, from its first to its last."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a frequency needs two edges or more")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasureError("the edges do not advance in time")
    return (edges.size - 1) / span


def frequency_error_ppm(edges, target_hz):
    if target_hz <= 0:
        raise MeasureError("the target frequency must be positive")
    return (mean_frequency(edges) / target_hz - 1.0) * 1e6


def edges_within(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


def window_frequency(edges, start, stop, fewest=2):
    """Mean frequency of the edges in [start, stop], of which there must be fewest or more."""
    inside = edges_within(edges, start, stop)
    if inside.size < fewest:
        raise MeasureError(f"{inside.size} edges in {start * 1e9:.1f}..{stop * 1e9:.1f} ns, {fewest} needed")
    return mean_frequency(inside)


# ---------------------------------------------------------------- settling
def step_settling(edges, steps, slot, tolerance=0.1, floor=50e-6):
    """Settling of the period after each step, from rising edges and the step times.

    The settled period of a step is the mean of the last five in its slot (slot seconds long).
    For each step after the first this returns (settle, overshoot): the time from the step to the
    end of the last period that misses the settled one by more than tolerance of the step (or
    floor of the period, whichever is larger), and the furthest that any period lies outside the
    span from the old settled period to the new one, in units of the step.
    """
    edges = np.asarray(edges, dtype=float)
    result, before = [], None
    for start in steps:
        inside = edges[(edges >= start) & (edges < start + slot)]
        if inside.size < 8:
            raise MeasureError(f"{inside.size} rising edges in the {slot * 1e9:.0f} ns after {start * 1e9:.1f} ns")
        periods = np.diff(inside)
        settled = periods[-5:].mean()
        if before is not None:
            size = abs(settled - before)
            if size <= floor * settled:
                raise MeasureError(f"the step at {start * 1e9:.1f} ns moved the period by less than its floor")
            late = np.nonzero(np.abs(periods - settled) > max(tolerance * size, floor * settled))[0]
            settle = inside[late[-1] + 1] - start if late.size else 0.0
            low, high = min(before, settled), max(before, settled)
            outside = np.maximum(periods - high, low - periods).max()
            result.append((settle, max(outside, 0.0) / size))
        before = settled
    return result


# ---------------------------------------------------------------- dividers and counters
def launching_edges(clock, output):
    """For each output edge, the index of the last clock edge before it and the delay from that edge.

    The difference of successive indices is the output period in clock periods. Every output edge
    must follow the first clock edge.
    """
    clock = np.asarray(clock, dtype=float)
    output = np.asarray(output, dtype=float)
    if clock.size < 2:
        raise MeasureError("too few clock edges to count")
    if np.any(np.diff(clock) <= 0) or np.any(np.diff(output) <= 0):
        raise MeasureError("the edges do not advance in time")
    if output.size and output[0] <= clock[0]:
        raise MeasureError(f"an output edge at {output[0]:.4e} s comes before the first clock edge")
    index = np.searchsorted(clock, output) - 1
    return index, output - clock[index]


def strobe_delays(starts, strobes):
    """Delay of the one strobe in each span (start, next start], and the count of spans without exactly one."""
    starts = np.asarray(starts, dtype=float)
    strobes = np.asarray(strobes, dtype=float)
    if np.any(np.diff(starts) <= 0):
        raise MeasureError("the span starts do not advance in time")
    delays, missing = [], 0
    for begin, end in zip(starts, starts[1:]):
        inside = strobes[(strobes > begin) & (strobes <= end)]
        if inside.size == 1:
            delays.append(inside[0] - begin)
        else:
            missing += 1
    return np.asarray(delays), missing


def johnson_errors(time, phases, level, edges, period):
    """Wrong states of a Johnson counter, and the number of states read.

    The stages (phases, first stage first) are read 0.75 period after each clock edge but the last.
    Each state must be the one before shifted by one stage with the last stage inverted into the
    first. The counter must read all zero a quarter period before the first edge, and the first
    edge must move it to its first state.
    """
    if len(phases) < 2:
        raise MeasureError("a Johnson counter needs two stages or more")
    traces = [_trace(time, phase) for phase in phases]
    time = traces[0][0]
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or period <= 0:
        raise MeasureError("too few clock edges to read the counter")
    cleared_at = edges[0] - 0.25 * period
    reads = edges[:-1] + 0.75 * period
    if cleared_at < time[0] or reads[-1] > time[-1]:
        raise MeasureError("the counter is read outside the trace")

    samples = np.searchsorted(time, np.concatenate(([cleared_at], reads)))
    states = np.array([value[samples] > level for _, value in traces]).T.astype(int)
    expected = np.column_stack([1 - states[:-1, -1], states[:-1, :-1]])
    wrong = int(np.sum(np.any(states[1:] != expected, axis=1)))
    return wrong + int(np.any(states[0])), len(reads)


# ---------------------------------------------------------------- detector
def time_differences(reference, feedback, window):
    """For each reference edge, the nearest feedback edge's time less the reference edge's time.

    A positive difference means the feedback edge came late. Every reference edge must have a feedback
    edge within the window, or the pairing is refused.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    if window <= 0:
        raise MeasureError("the pairing window must be positive")
    place = np.searchsorted(feedback, reference)
    lower = feedback[np.clip(place - 1, 0, feedback.size - 1)]
    upper = feedback[np.clip(place, 0, feedback.size - 1)]
    nearest = np.where(np.abs(lower - reference) <= np.abs(upper - reference), lower, upper)
    difference = nearest - reference
    if np.any(np.abs(difference) > window):
        worst = int(np.argmax(np.abs(difference)))
        raise MeasureError(f"reference edge {worst} at {reference[worst]:.4e} s has no feedback edge within {window:.3e} s")
    return difference


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("rms of nothing")
    return float(np.sqrt(np.mean(values ** 2)))


# ---------------------------------------------------------------- pulses
def pulse_widths(time, value, level):
    """Widths of the whole high and low pulses of a clock, between its crossings of level."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2 or falls.size < 2:
        raise MeasureError("too few edges to measure a pulse")
    highs = [fall - rise for rise in rises for fall in falls[np.searchsorted(falls, rise):][:1]]
    lows = [rise - fall for fall in falls for rise in rises[np.searchsorted(rises, fall):][:1]]
    return np.asarray(highs), np.asarray(lows)


def pulse_min_pct(time, value, level):
    """The shortest high or low pulse, as a share of the mean period."""
    highs, lows = pulse_widths(time, value, level)
    period = 1.0 / mean_frequency(crossings(time, value, level, "rise"))
    return 100.0 * min(highs.min(), lows.min()) / period


# ---------------------------------------------------------------- power
def average_power(time, current, volts, start, stop):
    """Mean of volts times the drawn current over [start, stop], by the trapezoid rule."""
    time, current = _trace(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4e} to {stop:.4e} s lies outside the trace")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    drawn = np.interp(points, time, current)
    return volts * np.trapezoid(drawn, points) / (stop - start)


# ---------------------------------------------------------------- loop runs
def _series(values, name, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if size is not None and values.size != size:
        raise MeasureError(f"{name} has {values.size} entries, not {size}")
    return values


def count_errors(clock, divider, moduli):
    """Divider cycles whose count of clock edges is not the modulus given for that cycle.

    Cycle k runs from divider edge k to divider edge k+1, so moduli has one entry fewer than the
    divider edges. Each divider edge is credited to the last clock edge before it.
    """
    divider = _series(divider, "the divider edges")
    moduli = _series(moduli, "the moduli", divider.size - 1)
    index, _ = launching_edges(_series(clock, "the clock edges"), divider)
    return int(np.sum(np.diff(index) != moduli))


def decision_errors(differences, decisions, band):
    """Decisions against the sign of the measured fb_d - ref_d, where it lies more than band from zero.

    A decision is 1 for early (fb_d ahead of ref_d) and 0 for late. Inside the band, which holds the
    detector's offset, either decision is right.
    """
    differences = _series(differences, "the time differences")
    decisions = _series(decisions, "the decisions", differences.size)
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("a decision is neither 0 nor 1")
    if not band >= 0:
        raise MeasureError("the band must be a number not below zero")
    late = differences > band
    early = differences < -band
    return int(np.sum(late & (decisions == 1)) + np.sum(early & (decisions == 0)))


def period_errors(codes, periods, tolerance):
    """Code changes after which the oscillator's period moved the same way as the code, by more than tolerance.

    codes[k] is the fine code that ran in cycle k and periods[k] the mean period measured in it. A
    higher code must give a shorter period.
    """
    codes = _series(codes, "the codes")
    periods = _series(periods, "the periods", codes.size)
    if np.any(periods <= 0) or tolerance < 0:
        raise MeasureError("periods must be positive and the tolerance not negative")
    step = np.diff(codes)
    moved = np.diff(periods)
    return int(np.sum((step != 0) & (np.sign(moved) == np.sign(step)) & (np.abs(moved) > tolerance)))


def cycle_periods(edges, starts, stops, fewest=3):
    """Mean period of the edges inside each [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    return np.array([1.0 / window_frequency(edges, start, stop, fewest) for start, stop in zip(starts, stops)])


def lock_ppm(moduli, periods, target_hz):
    """Mean frequency error of divider cycles of moduli[k] periods of length periods[k], against target_hz."""
    moduli = _series(moduli, "the moduli")
    periods = _series(periods, "the periods", moduli.size)
    if np.any(periods <= 0) or np.any(moduli <= 0) or target_hz <= 0:
        raise MeasureError("moduli, periods and the target must be positive")
    mean = moduli.sum() / np.sum(moduli * periods)
    return float((mean / target_hz - 1.0) * 1e6)


def agreement_pct(measured, model, step):
    """rms difference of two step-response trajectories, as a share of the step."""
    measured = _series(measured, "the measured response")
    model = _series(model, "the model response", measured.size)
    if not np.isfinite(step) or step == 0:
        raise MeasureError("the step must be a non-zero number")
    return float(100.0 * np.sqrt(np.mean((measured - model) ** 2)) / abs(step))


def preset_miss(first, preset, tolerance):
    """The first difference less the preset; a miss beyond tolerance is refused."""
    if not (np.isfinite(first) and np.isfinite(preset)) or tolerance <= 0:
        raise MeasureError("the first difference, preset and tolerance must be finite numbers")
    miss = first - preset
    if abs(miss) > tolerance:
        raise MeasureError(f"the run started {first * 1e12:.2f} ps off, not {preset * 1e12:.2f} ps "
                           f"(more than {tolerance * 1e12:.1f} ps away)")
    return float(miss)


def levels_at(time, value, times, level):
    """0 or 1 for the trace at each of times, against level."""
    time, value = _trace(time, value)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise MeasureError("a sample time lies outside the trace")
    return (np.interp(times, time, value) > level).astype(int)


SETTLE_COLUMNS = ("div_fs", "modulus", "fine10", "word15", "gear", "early", "period_fs")


def read_settle_log(path):
    """Columns of the behavioural loop's log, one line a divider cycle, times in seconds."""
    rows = []
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(SETTLE_COLUMNS):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, not {len(SETTLE_COLUMNS)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number} holds a field that is not a number") from None
        if not all(np.isfinite(row)) or any(value != round(value) for value in row[1:6]):
            raise MeasureError(f"{path}:{number} holds a code that is not a whole number")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no cycles")
    table = np.array(rows)
    log = {name: table[:, index] for index, name in enumerate(SETTLE_COLUMNS)}
    for name in SETTLE_COLUMNS[1:6]:
        log[name] = log[name].astype(np.int64)
    if np.any(np.diff(log["div_fs"]) <= 0):
        raise MeasureError(f"{path}: div times do not advance")
    log["div_s"] = log.pop("div_fs") * 1e-15
    log["period_s"] = log.pop("period_fs") * 1e-15
    return log


def bus_values(time, traces, times, level):
    """Binary value of a bus at each of times, from its bit traces, MSB first."""
    if not traces:
        raise MeasureError("a bus needs one bit or more")
    value = np.zeros(np.size(times), dtype=int)
    for trace in traces:
        value = 2 * value + levels_at(time, trace, times, level)
    return value
