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
