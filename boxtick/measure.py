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
