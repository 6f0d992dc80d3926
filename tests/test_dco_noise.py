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
def rising(time, wave):
    return dco_noise.measure.crossings(time, wave, 0.0, "rise")


def drifting_wave(shifts=(), drift=0.0):
    """ring_wave with a slow phase drift (s per s) common to a run and its twin."""
    time = np.arange(0, 60 * PERIOD, 5e-12)
    delay = drift * time ** 2 / (120 * PERIOD)
    for when, amount in shifts:
        delay = delay + np.where(time >= when, amount, 0.0)
    return time, np.sin(2 * np.pi * (time - delay) / PERIOD)


def test_kick_shifts_read_delay_and_phase_against_the_twin():
    kicks = [(10.3 * PERIOD, "n1"), (30.75 * PERIOD, "n1")]
    time, wave = drifting_wave([(kicks[0][0], 2e-12), (kicks[1][0], -0.5e-12)], drift=0.002)
    _, twin = drifting_wave(drift=0.002)
    found = dco_noise.kick_shifts(rising(time, wave), rising(time, twin), kicks, PERIOD)
    assert found[0, 0] == pytest.approx(0.3, abs=0.01)
    # the edge before the second kick is late by the drift and the first kick
    assert found[1, 0] == pytest.approx(0.75 - 0.002 * 30 ** 2 / 120 - 2e-12 / PERIOD, abs=0.003)
    assert found[0, 1] == pytest.approx(2e-12, rel=0.02)
    assert found[1, 1] == pytest.approx(-0.5e-12, rel=0.05)


def test_kick_shifts_without_the_twin_read_the_drift():
    # the same kicks read against a train of one fixed period take the drift in as a shift
    kicks = [(30.75 * PERIOD, "n1")]
    time, wave = drifting_wave([(kicks[0][0], 0.5e-12)], drift=0.002)
    _, plain = drifting_wave()
    drifted = dco_noise.kick_shifts(rising(time, wave), rising(time, plain), kicks, PERIOD)
    assert abs(drifted[0, 1] - 0.5e-12) > 0.2e-12


def test_kick_shifts_refuse_a_kick_at_the_end_and_runs_apart():
    time, wave = ring_wave()
    edges = rising(time, wave)
    with pytest.raises(MeasureError):
        dco_noise.kick_shifts(edges, edges, [(58.5 * PERIOD, "n1")], PERIOD)
    with pytest.raises(MeasureError):
        dco_noise.kick_shifts(edges, edges, [(1.5 * PERIOD, "n1")], PERIOD)
    with pytest.raises(MeasureError):
        dco_noise.kick_shifts(edges, edges + 0.4 * PERIOD, [(20.5 * PERIOD, "n1")], PERIOD)
    with pytest.raises(MeasureError):
        dco_noise.kick_shifts(edges[:5], edges[:5], [(2.5 * PERIOD, "n1")], PERIOD)


def test_kick_plan_covers_each_node_evenly():
    kicks, windows, stop = dco_noise.kick_plan(PERIOD)
    assert len(kicks) == 3 * dco_noise.KICKS_PER_NODE
    for node in dco_noise.NODES:
        times = np.array([time for time, target in kicks if target == node])
        phases = np.sort(((times - times[0]) / PERIOD) % 1)
        assert np.diff(phases) == pytest.approx(np.full(phases.size - 1, 1 / dco_noise.KICKS_PER_NODE))
    assert windows[0][1] > kicks[-1][0] and stop == windows[-1][3]


def test_twin_deck_keeps_the_kick_breakpoints_at_zero_height():
    where = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    kicked, kicks, _ = dco_noise.kick_deck(where, 16, 512, PERIOD, kicked=True)
    twin, _, _ = dco_noise.kick_deck(where, 16, 512, PERIOD, kicked=False)
    source = {name: next(line for line in deck.splitlines() if line.startswith("Ikn1"))
              for name, deck in (("kicked", kicked), ("twin", twin))}
    points = {name: np.array(line[line.index("pwl(") + 4:-1].split(), float).reshape(-1, 2)
              for name, line in source.items()}
    assert points["kicked"][:, 0] == pytest.approx(points["twin"][:, 0])
    assert np.all(points["twin"][:, 1] == 0)
    peak = 2 * dco_noise.KICK_CHARGE / dco_noise.KICK_WIDTH
    assert np.count_nonzero(np.isclose(points["kicked"][:, 1], peak)) == dco_noise.KICKS_PER_NODE
    for deck in (kicked, twin, dco_noise.period_deck(where, 16, 512, PERIOD)[0]):
        assert dco_noise.FIXED_STEP in deck.splitlines()


def test_period_deck_is_the_kick_deck_start_without_kicks():
    where = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    deck, stop = dco_noise.period_deck(where, 16, 512, PERIOD)
    kicks, _, _ = dco_noise.kick_plan(PERIOD)
    assert stop == pytest.approx(kicks[0][0] + dco_noise.PERIOD_CYCLES * PERIOD)
    assert not [line for line in deck.splitlines() if line.startswith(("Ik", "Is"))]
    assert "Rfast  0    fast   1k" in deck
    kick, _, _ = dco_noise.kick_deck(where, 16, 512, PERIOD)
    assert [line for line in deck.splitlines() if line.startswith("Rb")] == \
        [line for line in kick.splitlines() if line.startswith("Rb")]


# ---------------------------------------------------------------- guard and wander
def test_dc_guard_compares_the_mean_with_the_injection():
    misses = dco_noise.dc_guard({"n1": 2e3, "n2": -1e3}, {"n1": -2.2e3, "n2": 0.5e3})
    assert misses["n1"] == pytest.approx(2 / 2.2 - 1, abs=1e-9) or misses["n1"] == pytest.approx(1 - 2 / 2.2)
    assert misses["n2"] == pytest.approx(1.0)
    # a swapped sign misses by 200 %
    assert dco_noise.dc_guard({"n1": 1e3}, {"n1": 1e3})["n1"] == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        dco_noise.dc_guard({"n1": 1e3}, {"n1": 0.0})


def test_wander_of_white_frequency_noise():
    # L = -99 dBc/Hz at 1 MHz falling 20 dB a decade is a flat fractional spectrum of
    # 2 x 1e12 x 10^-9.9 / 800 MHz^2 = 3.94e-16 /Hz, so 0.99 MHz of band holds 19.8 ppm rms
    offsets = np.logspace(4, 8, 17)
    level = -99 - 20 * np.log10(offsets / 1e6)
    expected = np.sqrt(2e12 * 10 ** -9.9 / 800e6 ** 2 * 0.99e6) * 1e6
    assert dco_noise.wander_ppm(offsets, level, 800e6) == pytest.approx(expected, rel=0.01)
    # twice the carrier at the same L halves the fractional wander
    assert dco_noise.wander_ppm(offsets, level, 1600e6) == pytest.approx(expected / 2, rel=0.01)


def test_wander_refuses_a_short_or_garbled_spectrum():
    offsets = np.logspace(4, 8, 17)
    with pytest.raises(MeasureError):
        dco_noise.wander_ppm(offsets[4:], np.full(13, -100.0), 800e6)
    with pytest.raises(MeasureError):
        dco_noise.wander_ppm(offsets, np.full(16, -100.0), 800e6)
    level = np.full(17, -100.0)
    level[3] = np.nan
    with pytest.raises(MeasureError):
        dco_noise.wander_ppm(offsets, level, 800e6)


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
    assert dco_noise.block("xbias.xmn1") == ("bias_core", ("vnq", "vpq"))
    assert dco_noise.block("xdco.xmm") == ("starve_mirror", ("vnq",))
    assert dco_noise.block("xdco.xmpd") == ("starve_mirror", ("vpq",))
    assert dco_noise.block("xdco.xmt2") == ("starve_mirror", ("n2",))
    assert dco_noise.block("xdco.xmh3") == ("starve_mirror", ("n3",))
    assert dco_noise.block("xdco.xmn3") == ("ring", ("n3",))
    assert dco_noise.block("xdco.xmk31") == ("ring", ("n1",))
    assert dco_noise.block("xdco.xrk52") == ("ring", ("n2",))
    assert dco_noise.block("xdco.xpk43") == ("ring", ("n3",))
    assert dco_noise.block("xdco.xki4") == (None, None)
    assert dco_noise.block("xdco.xbn52") == (None, None)
    assert dco_noise.block("xdco.xu7_2") == ("dac", ("n2",))
    assert dco_noise.block("xdco.xq5_3") == ("dac", ("n3",))
    assert dco_noise.block("xdco.xrfn") == ("filter", ("vnq",))
    assert dco_noise.block("xdco.xmwp") == ("filter", ("vpq",))
    assert dco_noise.block("xdco.xmcn") == (None, None)
    assert dco_noise.block("xdco.xmb3") == (None, None)
    assert dco_noise.block("xdco.xdn3_1") == (None, None)
    assert dco_noise.block("xmdl") == (None, None)
    with pytest.raises(MeasureError):
        dco_noise.block("xdco.xmystery")
