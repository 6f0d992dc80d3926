# ----------------------------------------------------------------------------
# test_dline_measure.py  delay-line figures on tap tables with known answers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from boxtick import dline
from boxtick.spice import SimulationError

VDD = 1.8
WHERE = {"name": "tt", "vdd": VDD}
T_V = 1 / 600e6
TAU_F = T_V / 16
TAU_R = 7 * T_V / 128
FINE_STEP = 0.5e-12

REF_DELAY = 80e-12 + np.arange(dline.REF_TAPS) * 51e-12
FB_DELAY = 95e-12 + np.arange(dline.FB_TAPS) * 63e-12
FB_LAG = 37e-12
SUPPLY = 1.5e-3


def lines(tau_f=TAU_F, tau_r=TAU_R):
    """Ideal lines behind unequal input delays, which every figure must ignore."""
    return {"ref": 50e-12 + np.arange(dline.REF_TAPS) * tau_r,
            "fb": 40e-12 + np.arange(dline.FB_TAPS) * tau_f}


def pulses(time, centres, width=3e-9):
    """Pulses whose edges cross VDD/2 exactly at each centre and width later."""
    wave = np.zeros_like(time)
    for t in centres:
        wave += (np.clip((time - t) / dline.EDGE + 0.5, 0, 1)
                 - np.clip((time - t - width) / dline.EDGE + 0.5, 0, 1))
    return VDD * wave


def steps(time, edges, high):
    """A level that starts high or low and toggles at each edge."""
    wave = np.full_like(time, VDD if high else 0.0)
    for t in edges:
        ramp = VDD * np.clip((time - t) / dline.EDGE + 0.5, 0, 1)
        wave = wave - ramp if high else wave + ramp
        high = not high
    return wave


# ---------------------------------------------------------------- crossings and edges
def test_crossing_finds_the_rising_and_the_falling_edge():
    time = np.arange(0, 10e-9, 7e-12)
    wave = pulses(time, [3.25e-9])
    assert dline.crossing(time, wave, VDD / 2, 0, 10e-9) == pytest.approx(3.25e-9, abs=1e-15)
    assert dline.crossing(time, wave, VDD / 2, 0, 10e-9, rise=False) == pytest.approx(6.25e-9, abs=1e-15)
    assert dline.crossing(time, wave, 0.3 * VDD, 0, 10e-9) == pytest.approx(3.23e-9, abs=1e-15)
    assert dline.crossing(time, wave, 0.3 * VDD, 0, 10e-9, rise=False) == pytest.approx(6.27e-9, abs=1e-15)


def test_crossing_keeps_to_its_window():
    time = np.arange(0, 10e-9, 7e-12)
    wave = pulses(time, [2e-9, 6e-9], width=1e-9)
    assert dline.crossing(time, wave, VDD / 2, 4e-9, 10e-9) == pytest.approx(6e-9, abs=1e-15)
    assert dline.crossing(time, wave, VDD / 2, 2.5e-9, 5.5e-9) is None
    assert dline.crossing(time, wave, VDD / 2, 3e-9, 3e-9 + 5e-12) is None


def test_edges_reads_one_rising_edge_a_period():
    time = np.arange(0, dline.START + 3 * dline.PERIOD, 10e-12)
    wanted = dline.START + np.arange(3) * dline.PERIOD + np.array([0.0, 150e-12, -400e-12])
    waves = {"time": time, "fb": pulses(time, wanted)}
    assert dline.edges(waves, VDD, 3, "fb") == pytest.approx(wanted, abs=1e-15)


def test_edges_refuses_a_missing_edge():
    time = np.arange(0, dline.START + 3 * dline.PERIOD, 10e-12)
    waves = {"time": time, "fb": pulses(time, [dline.START, dline.START + 2 * dline.PERIOD])}
    with pytest.raises(SimulationError):
        dline.edges(waves, VDD, 3, "fb")
    with pytest.raises(KeyError):
        dline.edges(waves, VDD, 3, "ref_d")


def test_rises_counts_a_glitch():
    time = np.arange(0, dline.START + 3 * dline.PERIOD, 10e-12)
    centres = [dline.START + 0.5e-9, dline.START + dline.PERIOD + 0.5e-9, dline.START + dline.PERIOD + 6e-9]
    waves = {"time": time, "ref_d": pulses(time, centres, width=1e-9)}
    assert dline.rises(waves, VDD, 0, "ref_d") == 1
    assert dline.rises(waves, VDD, 1, "ref_d") == 2
    assert dline.rises(waves, VDD, 2, "ref_d") == 0


# ---------------------------------------------------------------- waveform table
def test_load_reads_every_column(tmp_path):
    table = np.arange(12 * len(dline.WAVES), dtype=float).reshape(12, -1)
    path = tmp_path / "waves.txt"
    np.savetxt(path, table)
    waves = dline.load(path)
    assert waves["time"] == pytest.approx(table[:, 0])
    assert waves["idd"] == pytest.approx(table[:, -1])


def test_load_refuses_a_missing_short_or_garbled_table(tmp_path):
    with pytest.raises(SimulationError):
        dline.load(tmp_path / "absent.txt")
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.ones((12, len(dline.WAVES) - 1)))
    with pytest.raises(SimulationError):
        dline.load(path)
    np.savetxt(path, np.ones((3, len(dline.WAVES))))
    with pytest.raises(SimulationError):
        dline.load(path)
    path.write_text("0 1 2 3 4 5 6 7\n0 1 2 three 4 5 6 7\n")
    with pytest.raises(SimulationError):
        dline.load(path)


# ---------------------------------------------------------------- unit delay
def test_unit_delay_of_an_array_and_of_a_sparse_map():
    assert dline.unit_delay(lines()["fb"]) == pytest.approx(TAU_F, rel=1e-9)
    sparse = {0: 50e-12, 3: 50e-12 + 3 * TAU_R, 7: 50e-12 + 7 * TAU_R}
    assert dline.unit_delay(sparse) == pytest.approx(TAU_R, rel=1e-9)


@pytest.mark.filterwarnings("ignore:Polyfit may be poorly conditioned")
@pytest.mark.xfail(strict=True, reason="unit_delay({4: 300e-12}) returns 75 ps, the slope through the "
                                       "origin, with only a RankWarning instead of raising")
def test_unit_delay_refuses_a_single_tap():
    with pytest.raises((ValueError, np.linalg.LinAlgError)):
        dline.unit_delay({4: 300e-12})


# ---------------------------------------------------------------- added delay and error
def test_ideal_lines_add_m_over_128_of_a_period():
    taps = lines()
    assert dline.added_delay(taps) == pytest.approx(dline.CODES * T_V / 128, abs=1e-18)
    assert np.abs(dline.error(taps, T_V)).max() < 1e-18
    assert dline.residual(taps, T_V) < 1e-18


def test_span_reaches_code_134():
    taps = lines()
    assert dline.span(taps) == pytest.approx(16 * TAU_F + 6 * (TAU_F - TAU_R), rel=1e-9)
    assert dline.span(taps) == pytest.approx(1.7448e-9, abs=0.1e-12)
    assert dline.span(lines(tau_f=TAU_F + 1e-12)) - dline.span(taps) == pytest.approx(22e-12, rel=1e-6)
    assert dline.span(lines(tau_r=TAU_R + 1e-12)) - dline.span(taps) == pytest.approx(-6e-12, rel=1e-6)


def test_unit_delay_errors_grow_with_q_and_r():
    long_f, short_r = 0.7e-12, 0.3e-12
    taps = lines(tau_f=TAU_F + long_f, tau_r=TAU_R - short_r)
    wanted = dline.Q * long_f + dline.R * (long_f + short_r)
    assert dline.error(taps, T_V) == pytest.approx(wanted, abs=1e-18)
    assert dline.residual(taps, T_V) == pytest.approx(np.std(wanted), rel=1e-9)


def test_one_late_fb_tap_shows_only_where_it_is_used():
    taps = lines()
    taps["fb"][9] += 4e-12
    wanted = np.where(dline.Q + dline.R == 9, 4e-12, 0.0)
    assert dline.error(taps, T_V) == pytest.approx(wanted, abs=1e-18)
    assert dline.residual(taps, T_V) == pytest.approx(np.std(wanted), rel=1e-9)


def test_one_late_ref_tap_takes_delay_away():
    taps = lines()
    taps["ref"][3] += 4e-12
    wanted = np.where(dline.R == 3, -4e-12, 0.0)
    assert dline.error(taps, T_V) == pytest.approx(wanted, abs=1e-18)


def test_short_tap_tables_are_refused():
    taps = lines()
    with pytest.raises(IndexError):
        dline.span({"ref": taps["ref"], "fb": taps["fb"][:20]})
    with pytest.raises(IndexError):
        dline.residual({"ref": taps["ref"][:7], "fb": taps["fb"]}, T_V)


@pytest.mark.xfail(strict=True, reason="a NaN tap delay passes through unit_delay, residual, span "
                                       "and drives as NaN instead of raising")
@pytest.mark.parametrize("figure", ["unit_delay", "residual", "span", "drives"])
def test_a_nan_tap_is_refused(figure):
    taps = lines()
    taps["fb"][0] = math.nan
    call = {"unit_delay": lambda: dline.unit_delay(taps["fb"]),
            "residual": lambda: dline.residual(taps, T_V),
            "span": lambda: dline.span(taps),
            "drives": lambda: dline.drives(taps, T_V)}[figure]
    with pytest.raises((ValueError, SimulationError)):
        call()


# ---------------------------------------------------------------- decisions and drives
def test_decisions_balance_about_the_loop_phase():
    sigma = dline.SIGMA_T
    for offset in (0.0, 25e-12, -40e-12):
        d = dline.decisions(offset + np.array([-sigma, sigma]))
        assert d == pytest.approx([-math.erf(1 / math.sqrt(2)), math.erf(1 / math.sqrt(2))], abs=1e-6)
    d = dline.decisions(np.array([0.0, 0.0, 0.0, 30e-12]))
    assert d[-1] > 0.9
    assert np.sum(d) == pytest.approx(0.0, abs=1e-9)


def test_decisions_refuse_an_empty_error():
    with pytest.raises(ValueError):
        dline.decisions(np.array([]))


def test_drives_of_ideal_lines_are_nil():
    drive_f, drive_r = dline.drives(lines(), T_V)
    assert abs(drive_f) < 1e-6
    assert abs(drive_r) < 1e-6


def test_drives_match_the_small_signal_correlation():
    # Small enough that erf stays linear, so the drive is the plain correlation times K_bb.
    delta = 0.02e-12
    taps = lines(tau_f=TAU_F + delta)
    drive_f, drive_r = dline.drives(taps, T_V)
    e = (dline.Q + dline.R) * delta
    gain = math.sqrt(2 / math.pi) / dline.SIGMA_T
    assert drive_f == pytest.approx(gain * np.sum((e - e.mean()) * (dline.Q - dline.Q.mean())), rel=0.01)
    assert drive_r == pytest.approx(gain * np.sum((e - e.mean()) * (dline.R - dline.R.mean())), rel=0.01)


@pytest.mark.parametrize("tau_f, tau_r, sign_f, sign_r", [
    (TAU_F + 1e-12, TAU_R, 1, None),
    (TAU_F - 1e-12, TAU_R, -1, None),
    (TAU_F, TAU_R - 1e-12, None, 1),
    (TAU_F, TAU_R + 1e-12, None, -1),
])
def test_drives_ask_for_the_right_trim(tau_f, tau_r, sign_f, sign_r):
    drive_f, drive_r = dline.drives(lines(tau_f, tau_r), T_V)
    if sign_f:
        assert np.sign(drive_f) == sign_f and abs(drive_f) > 100
    if sign_r:
        assert np.sign(drive_r) == sign_r and abs(drive_r) > 50
        assert abs(drive_f) < abs(drive_r) / 10


# ---------------------------------------------------------------- rest point of the LMS
def fb_at(code, rest):
    """fb taps at code when tau_f is ideal at fine code rest (coarse 3)."""
    return lines(tau_f=TAU_F + ((code & 31) - rest) * FINE_STEP)


def ref_at(code, rest):
    return lines(tau_r=TAU_R + ((code & 31) - rest) * FINE_STEP)


@pytest.mark.parametrize("rest, wanted", [(20.3, 20), (20.7, 21)])
def test_rest_code_of_fb_is_the_nearer_fine_code(rest, wanted):
    code = dline.trim_code(3, 10)
    taps = fb_at(code, rest)
    step = np.arange(dline.FB_TAPS) * FINE_STEP
    assert dline.rest_code(taps, T_V, code, step, "fb") == dline.trim_code(3, wanted)


@pytest.mark.parametrize("rest, wanted", [(11.6, 12), (11.4, 11)])
def test_rest_code_of_ref_is_the_nearer_fine_code(rest, wanted):
    code = dline.trim_code(3, 5)
    taps = ref_at(code, rest)
    step = np.arange(dline.REF_TAPS) * FINE_STEP
    assert dline.rest_code(taps, T_V, code, step, "ref") == dline.trim_code(3, wanted)


@pytest.mark.parametrize("line, taps_of", [("fb", fb_at), ("ref", ref_at)])
def test_rest_code_moves_coarse_and_stops_at_the_ends(line, taps_of):
    step = np.arange(dline.FB_TAPS if line == "fb" else dline.REF_TAPS) * FINE_STEP
    code = dline.trim_code(3, 10)
    assert dline.rest_code(taps_of(code, 90), T_V, code, step, line) == dline.trim_code(4, 16)
    assert dline.rest_code(taps_of(code, -60), T_V, code, step, line) == dline.trim_code(2, 16)
    code = dline.trim_code(7, 10)
    assert dline.rest_code(taps_of(code, 90), T_V, code, step, line) == dline.trim_code(7, 31)
    code = dline.trim_code(0, 10)
    assert dline.rest_code(taps_of(code, -60), T_V, code, step, line) == dline.trim_code(0, 0)


@pytest.mark.xfail(strict=True, reason="rest_code reads the NaN drives of a table with a NaN tap as "
                                       "positive and returns coarse - 1 with fine 16 instead of raising")
def test_rest_code_refuses_a_nan_tap():
    code = dline.trim_code(3, 10)
    taps = fb_at(code, 20)
    taps["fb"][5] = math.nan
    with pytest.raises((ValueError, SimulationError)):
        dline.rest_code(taps, T_V, code, np.arange(dline.FB_TAPS) * FINE_STEP, "fb")


# ---------------------------------------------------------------- trim codes
def test_trim_code_and_split_put_the_msb_first():
    assert dline.trim_code(3, 16) == 112
    assert dline.split(dline.trim_code(5, 3), 8) == [1, 0, 1, 0, 0, 0, 1, 1]
    assert dline.split(6, 3) == [1, 1, 0]
    assert dline.split(1, 5) == [0, 0, 0, 0, 1]


def test_split_refuses_a_code_that_does_not_fit():
    with pytest.raises(ValueError):
        dline.split(8, 3)
    with pytest.raises(ValueError):
        dline.split(-1, 3)


@pytest.mark.xfail(strict=True, reason="trim_code(3, 40) returns 136, so a fine code above 31 "
                                       "silently carries into coarse instead of raising")
def test_trim_code_refuses_a_fine_code_out_of_range():
    with pytest.raises(ValueError):
        dline.trim_code(3, 40)


@pytest.mark.xfail(strict=True, reason="split(3.7, 3) truncates to code 3 instead of raising")
def test_split_refuses_a_fractional_code():
    with pytest.raises((ValueError, TypeError)):
        dline.split(3.7, 3)


# ---------------------------------------------------------------- tap runs on stand-in waveforms
def stand_in(wobble=None, glitch=None):
    """A simulate() that draws the bench edges from the delay tables instead of running ngspice."""
    def simulate(where, trim_r, trim_f, cycles, folder, name, bias, probes=(), stop=None):
        stop = stop or dline.START + dline.PERIOD * len(cycles)
        time = np.arange(0, stop, 5e-12)
        ref = dline.START + np.arange(len(cycles)) * dline.PERIOD + 50e-12
        fb = ref + FB_LAG + np.array([skew for _, _, skew in cycles])
        extra = np.zeros(len(cycles)) if wobble is None else np.asarray(wobble)
        ref_d = ref + REF_DELAY[[nr for nr, _, _ in cycles]] + extra
        fb_d = fb + FB_DELAY[[nf for _, nf, _ in cycles]] - extra
        if glitch is not None:
            ref_d = np.append(ref_d, ref_d[glitch] + 5e-9)
        waves = {"time": time, "ref": pulses(time, ref), "fb": pulses(time, fb),
                 "ref_d": pulses(time, ref_d), "fb_d": pulses(time, fb_d),
                 "early": np.zeros_like(time), "late": np.zeros_like(time),
                 "idd": np.full_like(time, -SUPPLY)}
        for node in probes:
            delay = REF_DELAY if node.startswith("rn") else FB_DELAY
            start = ref if node.startswith("rn") else fb
            waves[node] = pulses(time, start + delay[int(node[2:])])
        return waves
    return simulate


def test_measure_reads_each_tap_and_averages_repeats(monkeypatch, tmp_path):
    monkeypatch.setattr(dline, "simulate", stand_in(wobble=[0, 0, 2e-12, 0, -2e-12]))
    result = dline.measure(WHERE, 0, 0, tmp_path, "taps", ref_taps=[0, 3, 7, 3], fb_taps=[0, 5, 22, 5])
    assert sorted(result["ref"]) == [0, 3, 7]
    assert sorted(result["fb"]) == [0, 5, 22]
    for tap, delay in result["ref"].items():
        assert delay == pytest.approx(REF_DELAY[tap], abs=1e-15)
    for tap, delay in result["fb"].items():
        assert delay == pytest.approx(FB_DELAY[tap], abs=1e-15)
    assert result["skew"] == pytest.approx(FB_LAG, abs=1e-15)
    assert result["supply"] == pytest.approx(SUPPLY, rel=1e-3)


def test_measure_refuses_a_glitch_on_ref_d(monkeypatch, tmp_path):
    monkeypatch.setattr(dline, "simulate", stand_in(glitch=2))
    with pytest.raises(SimulationError):
        dline.measure(WHERE, 0, 0, tmp_path, "taps", ref_taps=[0, 3, 7], fb_taps=[0, 5, 22])


def test_full_refuses_a_missing_tap(monkeypatch, tmp_path):
    monkeypatch.setattr(dline, "simulate", stand_in())
    measured = dline.measure(WHERE, 0, 0, tmp_path, "taps")
    taps = dline.full(measured)
    assert taps["fb"] == pytest.approx(FB_DELAY, abs=1e-15)
    assert taps["ref"] == pytest.approx(REF_DELAY, abs=1e-15)
    del measured["fb"][13]
    with pytest.raises(KeyError):
        dline.full(measured)


def test_probe_reads_every_tap_from_its_own_pin(monkeypatch, tmp_path):
    monkeypatch.setattr(dline, "simulate", stand_in())
    taps = dline.probe(WHERE, 0, 0, tmp_path, "probe")
    assert taps["ref"] == pytest.approx(REF_DELAY, abs=1e-15)
    assert taps["fb"] == pytest.approx(FB_DELAY, abs=1e-15)


# ---------------------------------------------------------------- detector
OFFSET = 2.3e-12
RESOLVE = 400e-12


def test_decide_reads_an_early_and_a_late_decision(monkeypatch, tmp_path):
    def simulate(where, trim_r, trim_f, cycles, folder, name, bias, probes=(), stop=None):
        time = np.arange(0, stop, 1e-12)
        ref = dline.START + np.arange(2) * dline.PERIOD + 50e-12
        fb = ref + np.array([skew for _, _, skew in cycles])
        early = fb[1] - ref[1] < 0
        turn = [ref[1] + 90e-12 + RESOLVE] if early else []
        return {"time": time, "ref_d": pulses(time, ref + 90e-12), "fb_d": pulses(time, fb + 90e-12),
                "early": steps(time, turn, high=False), "late": steps(time, turn, high=True)}

    monkeypatch.setattr(dline, "simulate", simulate)
    result = dline.decide(WHERE, 0, 0, tmp_path, "early", 0.0, -3e-12)
    assert result["early"] == 1
    assert result["delta"] == pytest.approx(-3e-12, abs=1e-15)
    assert result["resolve"] == pytest.approx(RESOLVE, abs=1e-15)
    result = dline.decide(WHERE, 0, 0, tmp_path, "late", 0.0, 3e-12)
    assert result["early"] == 0
    assert result["delta"] == pytest.approx(3e-12, abs=1e-15)
    assert result["resolve"] is None


def stand_in_decide(resolve_of):
    """A decide() whose comparator turns at OFFSET, with the measured delta 1.5 ps past the asked one."""
    def decide(where, trim_r, trim_f, folder, name, lead, delta, bias="block"):
        measured = delta + lead + 1.5e-12
        early = measured < OFFSET
        return {"delta": measured, "early": int(early), "resolve": resolve_of(measured) if early else None}
    return decide


@pytest.mark.parametrize("nearer_is_slower", [True, False])
def test_detector_finds_the_offset_and_the_slowest_decision(monkeypatch, tmp_path, nearer_is_slower):
    if nearer_is_slower:
        resolve_of = lambda delta: RESOLVE - 10 * (OFFSET - delta)
        slowest = pytest.approx(RESOLVE, abs=6e-12)
    else:
        resolve_of = lambda delta: RESOLVE + 10 * (OFFSET - delta)
        slowest = pytest.approx(RESOLVE + 10 * (OFFSET + 16e-12 - 1.5e-12), abs=1e-15)
    monkeypatch.setattr(dline, "decide", stand_in_decide(resolve_of))
    result = dline.detector(WHERE, 0, 0, tmp_path, 0.0, log=lambda text: None)
    assert result["offset"] == pytest.approx(OFFSET, abs=0.25e-12)
    assert result["resolve"] == slowest


def test_detector_refuses_a_decision_that_never_turns(monkeypatch, tmp_path):
    monkeypatch.setattr(dline, "decide", stand_in_decide(lambda delta: RESOLVE))
    with pytest.raises(SimulationError):
        dline.detector(WHERE, 0, 0, tmp_path, -20e-12, log=lambda text: None)
