# ----------------------------------------------------------------------------
# test_dco_noise.py  ISF and phase-noise arithmetic of the DCO estimate
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from boxtick import dco_noise
from boxtick.measure import MeasureError

PERIOD = 1.25e-9


def ring_wave(shifts=(), step=5e-12, cycles=60):
    """A sine of PERIOD whose phase moves by each (time, delay) in shifts, and its time axis."""
    time = np.arange(0, cycles * PERIOD, step)
    delay = np.zeros_like(time)
    for when, amount in shifts:
        delay[time >= when] += amount
    return time, np.sin(2 * np.pi * (time - delay) / PERIOD)


# ---------------------------------------------------------------- kicks
def test_kick_shifts_read_delay_and_phase():
    kicks = [(10.3 * PERIOD, "n1"), (30.75 * PERIOD, "n1")]
    time, wave = ring_wave([(kicks[0][0], 2e-12), (kicks[1][0], -0.5e-12)])
    found = dco_noise.kick_shifts(time, wave, 0.0, kicks, PERIOD)
    assert found[0, 0] == pytest.approx(0.3, abs=0.01)
    assert found[1, 0] == pytest.approx(0.75, abs=0.01)
    assert found[0, 1] == pytest.approx(2e-12, rel=0.02)
    assert found[1, 1] == pytest.approx(-0.5e-12, rel=0.05)


def test_kick_shifts_refuse_a_kick_at_the_end_and_a_skipped_edge():
    time, wave = ring_wave()
    with pytest.raises(MeasureError):
        dco_noise.kick_shifts(time, wave, 0.0, [(58.5 * PERIOD, "n1")], PERIOD)
    with pytest.raises(MeasureError):
        dco_noise.kick_shifts(time, wave, 0.0, [(1.5 * PERIOD, "n1")], PERIOD)
    with pytest.raises(MeasureError):
        dco_noise.kick_shifts(time, wave, 0.0, [(20.5 * PERIOD, "n1")], PERIOD / 2)


def test_periodic_interpolation_wraps_and_refuses_repeats():
    phases = np.array([0.9, 0.1, 0.3, 0.6])
    values = np.array([-1.0, 1.0, 3.0, 0.0])
    grid = np.array([0.0, 0.2, 0.95])
    assert dco_noise.periodic_interpolation(phases, values, grid) == pytest.approx([0.0, 2.0, -0.5])
    with pytest.raises(MeasureError):
        dco_noise.periodic_interpolation([0.1, 0.1, 0.3, 0.6], values, grid)
    with pytest.raises(MeasureError):
        dco_noise.periodic_interpolation(phases[:3], values[:3], grid)


# ---------------------------------------------------------------- spectra
def test_isf_spectrum_of_white_noise_is_its_level_times_the_mean_square():
    h = np.array([2.0, -2.0, 2.0, -2.0])
    amplitude = np.full((4, 3), 3.0)
    rate = dco_noise.isf_spectrum(h, amplitude, np.full(4, 3.0))
    assert rate == pytest.approx([36.0, 36.0, 36.0])


def test_isf_spectrum_upconverts_through_the_mean_alone():
    h = np.array([1.0, 3.0])
    amplitude = np.array([[2.0, 4.0], [2.0, 4.0]])
    rate = dco_noise.isf_spectrum(h, amplitude, np.zeros(2))
    assert rate == pytest.approx([16.0, 64.0])
    rate = dco_noise.isf_spectrum(h[::-1], amplitude[::-1], np.zeros(2))
    assert rate == pytest.approx([16.0, 64.0])


def test_phase_noise_of_a_known_rate():
    # 1e-14 /Hz of excess-time rate at 800 MHz and 1 MHz: 0.5 x 800^2 x 1e-14 = 3.2e-9
    level = dco_noise.phase_noise_dbc([1e-14], 800e6, np.array([1e6]))
    assert level[0] == pytest.approx(10 * np.log10(3.2e-9))
    falling = dco_noise.phase_noise_dbc([1e-14, 1e-14], 800e6, np.array([1e6, 2e6]))
    assert falling[0] - falling[1] == pytest.approx(20 * np.log10(2))


def test_combine_sums_sources_in_power():
    offsets = np.array([1e6])
    sources, total = dco_noise.combine({"ring": np.array([1e-14]), "dac": np.array([1e-14])}, 800e6, offsets)
    assert total[0] - sources["ring"][0] == pytest.approx(10 * np.log10(2))
    assert sources["ring"][0] == pytest.approx(sources["dac"][0])


# ---------------------------------------------------------------- generators
def test_block_sorts_generators_by_source_and_entry():
    assert dco_noise.block("xbias.xmn1") == ("bias_core", "vf")
    assert dco_noise.block("xdco.xrfn") == ("filter", "vf")
    assert dco_noise.block("xdco.xmfm") == ("starve_mirror", "vn")
    assert dco_noise.block("xdco.xmpd") == ("starve_mirror", "vp")
    assert dco_noise.block("xdco.xmt2") == ("starve_mirror", "n2")
    assert dco_noise.block("xdco.xmn3") == ("ring", "n3")
    assert dco_noise.block("xdco.xmk31") == ("ring", "n1")
    assert dco_noise.block("xdco.xuu7") == ("dac", "vf")
    assert dco_noise.block("xdco.xmb3") == (None, None)
    assert dco_noise.block("xmdl") == (None, None)


def test_kick_shifts_keep_to_their_span():
    kicks = [(30.4 * PERIOD, "n2")]
    time, wave = ring_wave([(kicks[0][0], 1e-12)])
    wave = np.where(time < 10 * PERIOD, np.sin(2 * np.pi * time / (0.8 * PERIOD)), wave)
    with pytest.raises(MeasureError):
        dco_noise.kick_shifts(time, wave, 0.0, kicks, PERIOD)
    found = dco_noise.kick_shifts(time, wave, 0.0, kicks, PERIOD, (12 * PERIOD, 50 * PERIOD))
    assert found[0, 1] == pytest.approx(1e-12, rel=0.05)
