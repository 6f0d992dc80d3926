# ----------------------------------------------------------------------------
# test_measure.py  measurement code on signals with known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from boxtick import measure
from boxtick.measure import MeasureError


def square(frequency, duty, stop, step=1e-12, delay=0.0, vdd=1.8, edge=20e-12):
    """A clock with linear edges of the given 0-100 % time, sampled every step."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, 1.0 / frequency) * frequency
    high = duty
    rise = edge * frequency
    value = np.where(phase < rise, phase / rise,
                     np.where(phase < high, 1.0, np.where(phase < high + rise, 1.0 - (phase - high) / rise, 0.0)))
    return time, vdd * value


# ---------------------------------------------------------------- edges
def test_crossings_find_rising_and_falling_edges_at_half_swing():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert measure.crossings(time, value, 0.9, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.9, "fall") == pytest.approx([2.5])


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 10e-12])
    value = np.array([0.0, 1.8])
    assert measure.crossings(time, value, 0.45)[0] == pytest.approx(2.5e-12)


def test_crossings_refuse_garbled_traces():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([], [], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge="up")


# ---------------------------------------------------------------- frequency
def test_mean_frequency_of_a_795_mhz_clock():
    time, value = square(795e6, 0.5, 50e-9)
    edges = measure.crossings(time, value, 0.9)
    assert measure.mean_frequency(edges) == pytest.approx(795e6, rel=1e-6)


def test_frequency_error_sign_and_size():
    edges = np.arange(101) / 800.08e6
    assert measure.frequency_error_ppm(edges, 800e6) == pytest.approx(100.0, abs=0.01)
    edges = np.arange(101) / 799.92e6
    assert measure.frequency_error_ppm(edges, 800e6) == pytest.approx(-100.0, abs=0.01)


def test_frequency_needs_two_advancing_edges():
    with pytest.raises(MeasureError):
        measure.mean_frequency([1e-9])
    with pytest.raises(MeasureError):
        measure.mean_frequency([2e-9, 1e-9])
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm([0.0, 1e-9], 0.0)


# ---------------------------------------------------------------- detector
def test_time_differences_sign_follows_the_feedback_edge():
    reference = np.array([10e-9, 30e-9, 50e-9])
    late = reference + np.array([40e-12, 25e-12, -15e-12])
    assert measure.time_differences(reference, late, 1e-9) == pytest.approx([40e-12, 25e-12, -15e-12])
    early = reference - 40e-12
    assert np.all(measure.time_differences(reference, early, 1e-9) < 0)


def test_time_differences_pick_the_nearest_feedback_edge():
    reference = np.array([20e-9])
    feedback = np.array([18e-9, 20.03e-9, 21e-9])
    assert measure.time_differences(reference, feedback, 1e-9) == pytest.approx([30e-12])


def test_time_differences_refuse_a_missing_edge():
    reference = np.array([10e-9, 30e-9, 50e-9])
    feedback = np.array([10e-9, 50e-9])
    with pytest.raises(MeasureError):
        measure.time_differences(reference, feedback, 1e-9)
    with pytest.raises(MeasureError):
        measure.time_differences(reference, [], 1e-9)


def test_rms_of_known_values():
    assert measure.rms([3.0, -4.0]) == pytest.approx(np.sqrt(12.5))
    assert measure.rms([10e-12] * 32) == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        measure.rms([])


# ---------------------------------------------------------------- pulses
def test_pulse_min_of_an_uneven_clock_in_both_orders():
    time, value = square(800e6, 0.42, 30e-9)
    assert measure.pulse_min_pct(time, value, 0.9) == pytest.approx(42.0, abs=0.2)
    time, value = square(800e6, 0.58, 30e-9)
    assert measure.pulse_min_pct(time, value, 0.9) == pytest.approx(42.0, abs=0.2)


def test_pulse_min_catches_one_short_pulse():
    time, value = square(800e6, 0.5, 30e-9)
    value = value.copy()
    glitch = (time > 10.0e-9 + 0.2e-9) & (time < 10.0e-9 + 0.45e-9)
    value[glitch] = 0.0
    assert measure.pulse_min_pct(time, value, 0.9) < 25.0


def test_pulse_widths_need_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.pulse_widths(time, np.zeros_like(time), 0.9)


# ---------------------------------------------------------------- power
def test_average_power_of_a_steady_and_a_stepped_current():
    time = np.linspace(0.0, 100e-9, 1001)
    assert measure.average_power(time, np.full_like(time, 5e-3), 1.8, 0.0, 100e-9) == pytest.approx(9e-3)
    current = np.where(time < 50e-9, 2e-3, 6e-3)
    assert measure.average_power(time, current, 1.8, 50e-9, 100e-9) == pytest.approx(10.8e-3, rel=1e-3)
    assert measure.average_power(time, current, 1.8, 0.0, 50e-9) == pytest.approx(3.6e-3, rel=5e-3)


def test_average_power_refuses_a_window_outside_the_trace():
    time = np.linspace(0.0, 100e-9, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones_like(time), 1.8, 50e-9, 150e-9)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones_like(time), 1.8, 60e-9, 40e-9)
