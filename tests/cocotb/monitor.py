# ----------------------------------------------------------------------------
# monitor.py  monitor thresholds, DCO wander and window records
# ----------------------------------------------------------------------------
import math

import numpy as np

from boxtick import model
from boxtick import model_noise

WINDOW        = 1024
THRESHOLD     = 0.005
STEP          = 0.01
SKEW_PERIODS  = 7


class MonitorError(ValueError):
    pass


def expected_count(nint, nfrac):
    return WINDOW * (nint + nfrac / model.FRACTION)


def threshold_counts(nint, nfrac, share=THRESHOLD):
    """MON_THR in DCO counts a window, nearest to a share of the expected count."""
    counts = int(round(share * expected_count(nint, nfrac)))
    if not 0 < counts < 1 << 12:
        raise MonitorError(f"a threshold of {counts} counts does not fit MON_THR")
    return counts


def pre_skew_s(nint, nfrac, f_ref):
    """The longest ph[7]-to-count skew that the late wrap copy is built to absorb, whole DCO periods."""
    return SKEW_PERIODS / ((nint + nfrac / model.FRACTION) * f_ref)


# ---------------------------------------------------------------- DCO wander
def wander_s(fits, count=model.DcoNoise.BLOCK):
    """Rms of the DCO's time error increment over one reference cycle, from the fits' L(f).

    The sum runs over the same frequency grid that the plant synthesises its increments on.
    """
    if "dco_noise" not in fits:
        raise MonitorError("the fits hold no DCO noise")
    f_ref = float(fits["f_ref_hz"])
    psd = model_noise.time_psd(fits)
    frequency = np.fft.rfftfreq(count, 1 / f_ref)[1:]
    shaped = 4 * np.sin(math.pi * frequency / f_ref) ** 2 * psd(frequency)
    variance = float(np.sum(shaped)) * f_ref / count
    if not math.isfinite(variance) or variance <= 0:
        raise MonitorError(f"the fits give a wander variance of {variance}")
    return math.sqrt(variance)


def worst_wander(fits_by_corner):
    """(corner, wander) of the largest wander; the first corner given wins a tie."""
    if not fits_by_corner:
        raise MonitorError("no corner to compare")
    wanders = {corner: wander_s(fits) for corner, fits in fits_by_corner.items()}
    corner = max(wanders, key=lambda name: (wanders[name], -list(wanders).index(name)))
    return corner, wanders[corner]


# ---------------------------------------------------------------- window records
class Windows:
    """Monitor results seen at each window end after a mark (the step, or lock)."""

    def __init__(self, expected):
        self.expected = float(expected)
        self.marked = False
        self.alarms = []
        self.errors = []

    def mark(self):
        self.marked = True
        self.alarms, self.errors = [], []

    def observe(self, window_end, alarm, count):
        if self.marked and window_end:
            self.alarms.append(bool(alarm))
            self.errors.append(count - self.expected)

    @property
    def count(self):
        return len(self.alarms)

    @property
    def until_flag(self):
        """Windows from the mark up to and including the first that flags, or None."""
        for index, alarm in enumerate(self.alarms):
            if alarm:
                return index + 1
        return None

    @property
    def flags(self):
        return sum(self.alarms)

    @property
    def error_max(self):
        return max((abs(error) for error in self.errors), default=math.nan)
