# ----------------------------------------------------------------------------
# model_noise.py  linearised loop, noise spectra and jitter integrals
# ----------------------------------------------------------------------------
import math

import numpy as np
from scipy import signal

BAND_LOW  = 10e3
BAND_HIGH = 25e6
GRID      = np.logspace(3, math.log10(BAND_HIGH), 1200)


# ---------------------------------------------------------------- DCO noise
def time_psd(fits, source=None):
    """One-sided PSD of the DCO's time error in s^2/Hz, f -> S_x(f), from L(f) of one source or the total.

    L(f) is interpolated linearly in dB against log f and extended beyond the fitted offsets with
    the slope of the nearest segment.
    """
    noise = fits["dco_noise"]
    offsets = np.log10(np.asarray(noise["offsets_hz"], float))
    level = np.asarray(noise["total"] if source is None else noise["sources"][source], float)
    scale = 2 / (2 * math.pi * float(noise["carrier_hz"])) ** 2
    low_slope = (level[1] - level[0]) / (offsets[1] - offsets[0])
    high_slope = (level[-1] - level[-2]) / (offsets[-1] - offsets[-2])

    def psd(frequency):
        x = np.log10(np.maximum(np.asarray(frequency, float), 1.0))
        db = np.interp(x, offsets, level)
        db = np.where(x < offsets[0], level[0] + low_slope * (x - offsets[0]), db)
        db = np.where(x > offsets[-1], level[-1] + high_slope * (x - offsets[-1]), db)
        return scale * 10 ** (db / 10)

    return psd


def wander_ppm(fits, low=BAND_LOW, high=1e6):
    """rms frequency wander of the DCO in ppm from low to high, from its fitted L(f)."""
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    return math.sqrt(float(np.trapezoid((2 * math.pi * grid) ** 2 * time_psd(fits)(grid), grid))) * 1e6


def lowered(fits, l_1m_dbc, wander):
    """A copy of fits with every DCO noise source lowered by one cut in dB, the least that puts L(1 MHz)
    at or under l_1m_dbc and the wander (wander_ppm) at or under wander ppm, and the cut."""
    noise = fits["dco_noise"]
    level = float(np.interp(6.0, np.log10(noise["offsets_hz"]), noise["total"]))
    cut = max(20 * math.log10(wander_ppm(fits) / wander), level - l_1m_dbc, 0.0)
    sources = {name: [value - cut for value in values] for name, values in noise["sources"].items()}
    quiet = noise | {"sources": sources, "total": [value - cut for value in noise["total"]]}
    return fits | {"dco_noise": quiet}, cut


def synthesise_increments(psd, f_s, count, rng):
    """Per-cycle increments of a time error whose one-sided PSD is psd, sampled at f_s.

    The increments are synthesised rather than the error itself, so that blocks join without steps.
    """
    frequency = np.fft.rfftfreq(count, 1 / f_s)
    shaped = np.zeros(frequency.size)
    shaped[1:] = 4 * np.sin(math.pi * frequency[1:] / f_s) ** 2 * psd(frequency[1:])
    spectrum = np.sqrt(shaped * f_s * count / 2) * (rng.standard_normal(frequency.size)
                                                    + 1j * rng.standard_normal(frequency.size)) / math.sqrt(2)
    spectrum[0] = 0
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, count)


# ---------------------------------------------------------------- linearised loop
def open_loop(frequency, f_ref, k_bb, p_word, i_word, ppm_per_word, share):
    """L at each frequency: detector gain, filter (decision to code one ld later), DCO and its phase.

    A code written at ld changes the period of the cycle it lands in by share of its effect and
    the next cycle by the rest, because ld comes a few DCO periods after the edge.
    """
    z = np.exp(2j * math.pi * np.asarray(frequency, float) / f_ref)
    inverse = 1 / z
    filter_ = inverse * (p_word + i_word * inverse / (1 - inverse))
    dco = (1 / f_ref) * ppm_per_word * 1e-6 * (share + (1 - share) * inverse) * inverse / (1 - inverse)
    return k_bb * filter_ * dco


def transfers(frequency, **loop):
    """(H, E): jitter transfer from the detector input and error transfer from the DCO."""
    gain = open_loop(frequency, **loop)
    return gain / (1 + gain), 1 / (1 + gain)


def bandwidth(frequency, response):
    """-3 dB frequency of |H| and its peaking in dB."""
    db = 20 * np.log10(np.abs(response))
    below = np.nonzero(db < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the jitter transfer does not fall through -3 dB on the grid")
    index = below[0]
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = db[index - 1], db[index]
    corner = math.exp(x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0))
    return corner, max(0.0, float(db.max()))


def integrate(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """rms from a one-sided PSD sampled on a grid, integrated from low to high."""
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(max(0.0, float(np.trapezoid(density[inside], frequency[inside]))))


def white_psd(sigma, f_s):
    return 2 * sigma ** 2 / f_s


def series_psd(series, f_s, segment=1 << 14):
    """One-sided PSD of a sampled series (Welch, Hann), as (frequency, s^2/Hz)."""
    series = np.asarray(series, float)
    segment = min(segment, series.size)
    return signal.welch(series - series.mean(), fs=f_s, window="hann", nperseg=segment, detrend="constant")


def on_grid(frequency, density, grid=GRID):
    return np.interp(grid, frequency, density, left=density[1], right=density[-1])


def tones(series, f_s):
    """Amplitude of each spectral line of a series (Hann window), as (frequency, amplitude in s)."""
    series = np.asarray(series, float)
    window = np.hanning(series.size)
    spectrum = np.fft.rfft((series - series.mean()) * window)
    return np.fft.rfftfreq(series.size, 1 / f_s), 2 * np.abs(spectrum) / window.sum()


def spur_dbc(amplitude_s, carrier_hz):
    """Sideband of a sinusoidal time deviation of peak amplitude_s on a carrier, in dBc."""
    return 20 * math.log10(max(math.pi * carrier_hz * amplitude_s, 1e-30))


def lines_jitter(bandwidth_hz, f_ref, elements, element_jitter_s):
    """Jitter from a line of K elements, after the two-delay-line synthesizer paper, Section III, eq. (11)."""
    return math.sqrt(1.9 * (elements - 1) * bandwidth_hz / f_ref) * element_jitter_s
