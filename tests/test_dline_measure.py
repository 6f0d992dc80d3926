# ----------------------------------------------------------------------------
# test_dline_measure.py  delay-line figures on tap tables with known answers
# ----------------------------------------------------------------------------
import math
import os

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


def test_unit_delay_refuses_a_single_tap():
    with pytest.raises(ValueError):
        dline.unit_delay({4: 300e-12})
    with pytest.raises(ValueError):
        dline.unit_delay(np.array([300e-12]))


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


def test_trim_code_refuses_a_code_out_of_range():
    with pytest.raises(ValueError):
        dline.trim_code(3, 40)
    with pytest.raises(ValueError):
        dline.trim_code(8, 0)
    with pytest.raises(ValueError):
        dline.trim_code(0, -1)


def test_split_and_trim_code_refuse_a_fractional_code():
    with pytest.raises(ValueError):
        dline.split(3.7, 3)
    with pytest.raises(ValueError):
        dline.split(3.0, 3)
    with pytest.raises(ValueError):
        dline.trim_code(3, 2.5)
    assert dline.split(np.int64(6), 3) == [1, 1, 0]


# ---------------------------------------------------------------- tap runs on stand-in waveforms
def stand_in(wobble=None, glitch=None):
    """A simulate() that draws the bench edges from the delay tables instead of running ngspice."""
    def simulate(where, trim_r, trim_f, cycles, folder, name, bias, probes=(), stop=None, **options):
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


def test_measure_counts_a_glitch_on_ref_d(monkeypatch, tmp_path):
    monkeypatch.setattr(dline, "simulate", stand_in())
    clean = dline.measure(WHERE, 0, 0, tmp_path, "taps", ref_taps=[0, 3, 7], fb_taps=[0, 5, 22])
    assert clean["extra_edges"] == 0
    monkeypatch.setattr(dline, "simulate", stand_in(glitch=2))
    result = dline.measure(WHERE, 0, 0, tmp_path, "taps", ref_taps=[0, 3, 7], fb_taps=[0, 5, 22])
    assert result["extra_edges"] == 1
    assert result["ref"][3] == pytest.approx(REF_DELAY[3], abs=1e-15)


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
    def simulate(where, trim_r, trim_f, cycles, folder, name, bias, probes=(), stop=None, **options):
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


# ---------------------------------------------------------------- edge counts
def test_extra_edges_counts_runts_and_double_decisions():
    time = np.arange(0, dline.START + 3 * dline.PERIOD, 10e-12)
    starts = dline.START + np.arange(3) * dline.PERIOD
    clean = {"time": time, "ref_d": pulses(time, starts + 0.5e-9), "fb_d": pulses(time, starts + 0.6e-9),
             "early": steps(time, [starts[1] + 1e-9], high=False), "late": steps(time, [starts[1] + 1e-9], high=True)}
    assert dline.extra_edges(clean, VDD, 3) == 0
    runt = dict(clean, fb_d=clean["fb_d"] + 0.3 * VDD * (np.abs(time - starts[2] - 7e-9) < 100e-12))
    assert dline.extra_edges(runt, VDD, 3) == 1
    flicker = dict(clean, early=steps(time, [starts[1] + 1e-9, starts[1] + 2e-9, starts[1] + 3e-9], high=False))
    assert dline.extra_edges(flicker, VDD, 3) == 2
    missing = dict(clean, ref_d=pulses(time, starts[:2] + 0.5e-9))
    assert dline.extra_edges(missing, VDD, 3) == 1


def test_tap_order_takes_every_tap_once_with_long_jumps():
    for count in (dline.REF_TAPS, dline.FB_TAPS):
        order = dline.tap_order(count)
        assert sorted(order) == list(range(count))
        assert max(abs(a - b) for a, b in zip(order, order[1:])) == count - 1
    assert dline.tap_order(5) == [0, 4, 1, 3, 2]


# ---------------------------------------------------------------- trim table
STEP = 0.3e-12
COARSE_ENDS = [dline.trim_code(coarse, fine) for coarse in range(8) for fine in (0, 31)]


def linear_tau(code, line):
    """Unit delay growing by STEP a unit of diode width from 50 ps, the fb line 1 ps slower."""
    return 50e-12 + STEP * dline.width(code) + (1e-12 if line == "fb" else 0.0)


def samples_of(tau_of, codes=COARSE_ENDS):
    """Probe samples of ideal lines whose unit delay follows tau_of(code, line)."""
    return {"ref": {code: 50e-12 + np.arange(dline.REF_TAPS) * tau_of(code, "ref") for code in codes},
            "fb": {code: 40e-12 + np.arange(dline.FB_TAPS) * tau_of(code, "fb") for code in codes}}


def test_width_counts_coarse_in_fine_units():
    assert dline.width(0) == 0
    assert dline.width(dline.trim_code(0, 31)) == 31
    assert dline.width(dline.trim_code(3, 5)) == 3 * dline.COARSE_UNITS + 5


def test_interpolate_nearest_and_slope_on_a_linear_line():
    samples = samples_of(linear_tau, [0, 100, 255])
    for code in (0, 45, 131, 255):
        assert dline.interpolate(samples["fb"], code) == pytest.approx(linear_tau(code, "fb"), abs=1e-16)
    assert dline.slope(samples["ref"], 131) == pytest.approx(STEP, rel=1e-9)
    assert dline.slope(samples["ref"], 255) == pytest.approx(STEP, rel=1e-9)
    code = dline.nearest(samples["fb"], 80e-12)
    assert abs(linear_tau(code, "fb") - 80e-12) <= STEP / 2 + 1e-18
    with pytest.raises(ValueError):
        dline.slope({7: samples["fb"][0]}, 7)


def test_trim_figures_read_range_overlap_and_step():
    figures = dline.trim_figures(samples_of(linear_tau))
    assert figures["f"]["low"] == pytest.approx(51e-12, abs=1e-16)
    assert figures["f"]["high"] == pytest.approx(51e-12 + STEP * (7 * dline.COARSE_UNITS + 31), abs=1e-16)
    assert figures["r"]["overlap"] == pytest.approx(STEP * (31 - dline.COARSE_UNITS), abs=1e-16)
    assert figures["r"]["step"] == pytest.approx(STEP, rel=1e-9)


def test_trim_figures_take_the_least_overlap_in_either_order():
    overlap = STEP * (31 - dline.COARSE_UNITS)
    def bent(code, line):
        return linear_tau(code, line) + 3e-12 * ((code >> 5) >= 3) + 1e-12 * ((code >> 5) >= 6)
    assert dline.trim_figures(samples_of(bent))["f"]["overlap"] == pytest.approx(overlap - 3e-12, abs=1e-16)
    def bent_late(code, line):
        return linear_tau(code, line) + 1e-12 * ((code >> 5) >= 3) + 3e-12 * ((code >> 5) >= 6)
    assert dline.trim_figures(samples_of(bent_late))["f"]["overlap"] == pytest.approx(overlap - 3e-12, abs=1e-16)


def test_trim_figures_refuse_samples_without_both_ends():
    samples = samples_of(linear_tau)
    del samples["fb"][255]
    with pytest.raises(ValueError):
        dline.trim_figures(samples)
    samples = samples_of(linear_tau, [0, 255])
    assert math.isnan(dline.trim_figures(samples)["f"]["overlap"])


def test_miss_is_the_worse_line_in_either_order():
    period = 1 / 900e6
    figures = {"r": {"low": 7 * period / 128 + 2e-12, "high": 100e-12},
               "f": {"low": 30e-12, "high": period / 16 + 5e-12}}
    assert dline.miss(figures, period) == pytest.approx(2e-12, abs=1e-16)
    figures["f"]["high"] = period / 16 - 3e-12
    assert dline.miss(figures, period) == pytest.approx(3e-12, abs=1e-16)
    figures["r"]["low"] = 30e-12
    figures["f"]["high"] = 200e-12
    assert dline.miss(figures, period) == 0.0


def test_tap_step_scales_each_tap_by_its_share_of_the_line():
    taps = 40e-12 + np.arange(dline.FB_TAPS) * 70e-12
    taps[5] += 7e-12
    step = dline.tap_step(taps, 0.5e-12)
    tau = dline.unit_delay(taps)
    assert step[0] == 0.0
    assert step[5] == pytest.approx((5 * 70e-12 + 7e-12) * 0.5e-12 / tau, rel=1e-9)
    assert step[22] == pytest.approx(22 * 70e-12 * 0.5e-12 / tau, rel=1e-9)


# ---------------------------------------------------------------- calibration on stand-in lines
def stand_in_lines(rest_f, rest_r, fine_step=0.45e-12):
    """A simulate() whose lines reach T_v/16 and 7 T_v/128 at the given trim widths."""
    def tau_of(code, line):
        if line == "fb":
            return T_V / 16 + (dline.width(code) - rest_f) * fine_step
        return 7 * T_V / 128 + (dline.width(code) - rest_r) * fine_step

    def simulate(where, trim_r, trim_f, cycles, folder, name, bias, probes=(), stop=None, **options):
        stop = stop or dline.START + dline.PERIOD * len(cycles)
        time = np.arange(0, stop, 1e-12)
        ref = dline.START + np.arange(len(cycles)) * dline.PERIOD + 50e-12
        fb = ref + np.array([skew for _, _, skew in cycles])
        trims = [(trim_r, trim_f)] * len(cycles)
        waves = {"time": time, "ref": pulses(time, ref), "fb": pulses(time, fb),
                 "early": np.zeros_like(time), "late": np.zeros_like(time), "idd": np.full_like(time, -SUPPLY)}
        waves["ref_d"] = pulses(time, ref + 80e-12 + np.array([nr * tau_of(r, "ref") for (nr, _, _), (r, _)
                                                               in zip(cycles, trims)]))
        waves["fb_d"] = pulses(time, fb + 90e-12 + np.array([nf * tau_of(f, "fb") for (_, nf, _), (_, f)
                                                             in zip(cycles, trims)]))
        for node in probes:
            line, tap = ("ref", ref) if node.startswith("rn") else ("fb", fb)
            k = int(node[2:])
            waves[node] = pulses(time, tap + 30e-12 + k * np.array([tau_of(t[0 if line == "ref" else 1], line)
                                                                    for t in trims]))
        return waves
    return simulate


class OneShot:
    """A Session that starts a run for every probe, so that the stand-in simulate() serves it."""

    runs = []

    def __init__(self, where, folder, bias="block"):
        self.where, self.folder = where, folder
        OneShot.runs = []

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        self.close()

    def close(self):
        pass

    def probe(self, trim_r, trim_f, name):
        OneShot.runs.append((trim_r, trim_f))
        return dline.probe(self.where, trim_r, trim_f, self.folder, name)


@pytest.mark.parametrize("rest_f, rest_r, through", [(60.3, 40.2, True), (101.7, 130.6, True), (101.7, 130.6, False)])
def test_calibrate_rests_at_the_nearest_codes(monkeypatch, tmp_path, rest_f, rest_r, through):
    monkeypatch.setattr(dline, "simulate", stand_in_lines(rest_f, rest_r))
    monkeypatch.setattr(dline, "Session", OneShot)
    samples, paths = {"ref": {}, "fb": {}}, {}
    result = dline.calibrate(WHERE, T_V, tmp_path, log=lambda text: None, detector=False, samples=samples,
                             paths=paths, through=through)
    if through:
        assert paths["fb"] == pytest.approx(np.full(dline.FB_TAPS, 60e-12), abs=0.01e-12)
        assert paths["ref"] == pytest.approx(np.full(dline.REF_TAPS, 50e-12), abs=0.01e-12)
    assert {0, 255} <= set(samples["fb"]) and {0, 255} <= set(samples["ref"])
    assert result["rest_repeated"] == 1
    assert abs(dline.width(result["trim_f"]) - rest_f) <= 0.5
    assert abs(dline.width(result["trim_r"]) - rest_r) <= 0.5
    assert result["tau_f_s"] == pytest.approx(T_V / 16, abs=0.25e-12)
    assert result["tau_r_s"] == pytest.approx(7 * T_V / 128, abs=0.25e-12)
    assert len(result["tap_f_s"]) == dline.FB_TAPS and len(result["tap_r_s"]) == dline.REF_TAPS
    assert set(result["trim_table"]["trim"]) == set(samples["ref"]) | set(samples["fb"])
    assert result["extra_edges"] == 0


def test_calibrate_by_default_leaves_out_the_run_through_the_multiplexers(monkeypatch, tmp_path):
    monkeypatch.setattr(dline, "simulate", stand_in_lines(60.3, 40.2))
    monkeypatch.setattr(dline, "Session", OneShot)
    monkeypatch.setattr(dline, "detector", lambda *args, **options: {"offset": -3e-12, "resolve": 0.5e-9, "runs": 5})
    calls = []
    measure = dline.measure
    monkeypatch.setattr(dline, "measure", lambda *args, **options: calls.append(options) or measure(*args, **options))
    result = dline.calibrate(WHERE, T_V, tmp_path, log=lambda text: None)
    assert [call.get("fb_taps") for call in calls] == [[0]]
    assert result["saff_offset_s"] == -3e-12
    assert result["measured"]["skew"] == pytest.approx(0.0, abs=1e-15)


def test_coarse_ends_probes_both_ends_and_the_neighbours(monkeypatch, tmp_path):
    monkeypatch.setattr(dline, "simulate", stand_in_lines(60.3, 40.2))
    samples = {"ref": {0: None}, "fb": {}}
    runs = dline.coarse_ends(WHERE, samples, {"ref": [dline.trim_code(0, 9)], "fb": [dline.trim_code(3, 2)]},
                             tmp_path)
    assert set(samples["ref"]) == {0, dline.trim_code(0, 31), dline.trim_code(1, 0)}
    assert set(samples["fb"]) == {dline.trim_code(2, 31), dline.trim_code(3, 0), dline.trim_code(3, 31),
                                  dline.trim_code(4, 0)}
    assert runs == 4
    overlap = dline.unit_delay(samples["fb"][dline.trim_code(3, 31)]) - dline.unit_delay(samples["fb"][dline.trim_code(4, 0)])
    assert overlap == pytest.approx((31 - dline.COARSE_UNITS) * 0.45e-12, rel=1e-6)


# ---------------------------------------------------------------- trim search
SS = {"name": "ss", "vdd": 1.71}


def curved(corner, shift_r=0.0, shift_f=0.0, wobble=0.0):
    """Probe taps of lines on the corner's typical curve, shifted, with a wobble over the fine codes."""
    def taps(code, line):
        tau = float(dline.curve(dline.TYPICAL[corner][line], dline.width(code)))
        tau += (shift_r if line == "ref" else shift_f) + wobble * ((code & 31) % 3 - 1)
        count = dline.REF_TAPS if line == "ref" else dline.FB_TAPS
        return 30e-12 + np.arange(count) * tau
    return taps


def recorder(samples, taps):
    runs = []
    def read(codes):
        runs.append(dict(codes))
        for line, code in codes.items():
            samples[line][code] = taps(code, line)
    return read, runs


def best_codes(taps, targets):
    return {line: min(range(256), key=lambda code: (abs(dline.unit_delay(taps(code, line)) - targets[line]), code))
            for line in targets}


def test_curve_and_typical_shape_through_the_ends():
    shape = (50e-12, 100e-12, 200.0)
    assert dline.curve(shape, [0, 200]) == pytest.approx([50e-12, 100e-12], abs=1e-18)
    samples = {0: 10e-12 + np.arange(8) * 60e-12, 255: 10e-12 + np.arange(8) * 120e-12}
    fitted = dline.typical({"name": "ff"}, samples, "ref")
    end = dline.width(255)
    assert dline.curve(fitted, [0, end]) == pytest.approx([60e-12, 120e-12], abs=1e-18)
    assert fitted[2] == dline.SHAPE
    assert dline.typical(SS, {}, "fb") == dline.TYPICAL["ss"]["fb"]


def test_typical_refuses_a_corner_without_curve_or_ends():
    with pytest.raises(ValueError):
        dline.typical({"name": "ff"}, {0: np.arange(8) * 60e-12}, "ref")


def test_predict_without_shape_is_the_linear_interpolation():
    samples = samples_of(linear_tau, [0, 100, 255])["fb"]
    samples[131] = samples[100] + np.arange(dline.FB_TAPS) * 2e-12
    tau = dline.predict(samples)
    for code in (0, 45, 100, 120, 131, 200, 255):
        assert tau[code] == pytest.approx(dline.interpolate(samples, code), abs=1e-18)


def test_predict_moves_the_shape_onto_each_sample():
    shape = dline.TYPICAL["ss"]["ref"]
    samples = {dline.trim_code(2, 29): curved("ss", shift_r=1.5e-12)(dline.trim_code(2, 29), "ref")}
    tau = dline.predict(samples, shape)
    assert tau - dline.curve(shape, dline.WIDTHS) == pytest.approx(np.full(256, 1.5e-12), abs=1e-16)
    samples[255] = curved("ss", shift_r=-0.5e-12)(255, "ref")
    tau = dline.predict(samples, shape)
    assert tau[255] == pytest.approx(float(dline.curve(shape, dline.width(255))) - 0.5e-12, abs=1e-16)
    with pytest.raises(ValueError):
        dline.predict({})


def test_bracket_and_nearest_stay_between_the_samples():
    samples = samples_of(linear_tau, [0, 100, 255])["ref"]
    low, high = dline.bracket(samples, linear_tau(80, "ref"))
    assert (low, high) == (dline.width(0), dline.width(100))
    assert dline.bracket(samples, 10e-12) == (None, dline.width(0))
    # a shape that bends far below the samples would place the code outside the bracket
    code = dline.nearest(samples, linear_tau(80, "ref"), (0.0, 1e-9, 1e6))
    assert dline.width(0) <= dline.width(code) <= dline.width(100)


@pytest.mark.parametrize("corner, shift, wobble", [("tt", 0.0, 0.0), ("tt", 3e-12, 0.0), ("tt", -4e-12, 0.1e-12),
                                                   ("ss", 2e-12, 0.1e-12), ("ss", -2.5e-12, 0.0)])
@pytest.mark.parametrize("mhz", [600, 900])
def test_search_from_the_ends_takes_at_most_four_runs(corner, shift, wobble, mhz):
    period = 1 / (mhz * 1e6)
    targets = {"ref": 7 * period / 128, "fb": period / 16}
    taps = curved(corner, shift_r=shift, shift_f=-shift, wobble=wobble)
    samples = {"ref": {}, "fb": {}}
    read, runs = recorder(samples, taps)
    read({"ref": 0, "fb": 0})
    read({"ref": 255, "fb": 255})
    shapes = {line: dline.typical({"name": "ff"}, samples[line], line) for line in targets}
    codes = dline.search(samples, targets, shapes, read, 4)
    assert len(runs) - 2 <= 4
    wanted = best_codes(taps, targets)
    for line in targets:
        assert codes[line] in samples[line]
        miss = abs(dline.unit_delay(taps(codes[line], line)) - targets[line])
        assert miss <= abs(dline.unit_delay(taps(wanted[line], line)) - targets[line]) + 0.25e-12


def test_search_of_a_sample_starts_from_the_typical_codes():
    period = 1 / 600e6
    targets = {"ref": 7 * period / 128, "fb": period / 16}
    shapes = {line: dline.TYPICAL["ss"][line] for line in targets}
    start = {line: dline.nearest({}, targets[line], shapes[line]) for line in targets}
    taps = curved("ss", shift_r=1.2e-12, shift_f=-0.8e-12, wobble=0.05e-12)
    samples = {"ref": {}, "fb": {}}
    read, runs = recorder(samples, taps)
    codes = dline.search(samples, targets, shapes, read, 4)
    assert runs[0] == start
    assert len(runs) <= 3
    assert 0 not in samples["ref"] and 255 not in samples["fb"]
    wanted = best_codes(taps, targets)
    for line in targets:
        assert dline.width(codes[line]) == dline.width(wanted[line])


def test_search_keeps_the_best_probe_when_its_runs_are_spent():
    period = 1 / 600e6
    targets = {"ref": 7 * period / 128, "fb": period / 16}
    taps = curved("ss", shift_r=9e-12, shift_f=9e-12)
    samples = {"ref": {}, "fb": {}}
    read, runs = recorder(samples, taps)
    wrong = {"ref": (0.0, 1e-9, 1e6), "fb": (0.0, 1e-9, 1e6)}
    codes = dline.search(samples, targets, wrong, read, 2)
    assert len(runs) == 2
    for line in targets:
        assert codes[line] in samples[line]
        assert codes[line] == min(samples[line], key=lambda c: abs(dline.unit_delay(samples[line][c]) - targets[line]))


# ---------------------------------------------------------------- probe session on a stand-in ngspice
FAKE_NGSPICE = """#!{python}
import os, shutil, sys
mode = os.environ["FAKE_MODE"]
last = dict(zip(("ref", "fb"), os.environ.get("FAKE_LAST", "1.8 1.8").split()))
with open("alters.txt", "a") as alters, open("commands.txt", "a") as commands:
    for line in sys.stdin:
        words = line.split()
        if not words:
            continue
        commands.write(line)
        commands.flush()
        if words[0] == "quit":
            break
        if words[0] == "echo":
            print(" ".join(words[1:]), flush=True)
        elif words[0] == "alter":
            alters.write(line)
            alters.flush()
        elif words[0] == "print" and mode != "mute":
            print(words[1] + " = " + last["ref" if "rn" in words[1] else "fb"], flush=True)
        elif words[0] == "run":
            print("Initial Transient Solution", flush=True)
            if mode == "error":
                print("Error: no convergence in the operating point", flush=True)
            if mode == "dies":
                sys.exit(3)
        elif words[0] == "wrdata" and mode != "silent":
            shutil.copy(os.environ["FAKE_TABLE"], words[1])
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    import sys
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable))
    script.chmod(0o755)
    waves = stand_in()(WHERE, 0, 0, [(0, 0, 0.0)], tmp_path, "probe", "block", dline.NODES,
                       dline.START + dline.PROBE_SPAN)
    table = tmp_path / "table.txt"
    np.savetxt(table, np.column_stack([waves[name] for name in dline.WAVES + dline.NODES]))
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_TABLE", str(table))
    monkeypatch.setattr(dline, "kit_cells", lambda folder: tmp_path / "kit_cells.spice")
    where = dict(WHERE, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    return where, tmp_path / "session"


def test_session_probes_every_tap_and_sets_each_trim_bit(fake_ngspice, monkeypatch):
    where, folder = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", "good")
    with dline.Session(where, folder) as session:
        taps = session.probe(dline.trim_code(5, 3), dline.trim_code(0, 16), "first")
        again = session.probe(255, 0, "second")
    assert taps["ref"] == pytest.approx(REF_DELAY, abs=1e-15)
    assert taps["fb"] == pytest.approx(FB_DELAY, abs=1e-15)
    assert again["fb"] == pytest.approx(FB_DELAY, abs=1e-15)
    levels = [line.split() for line in (folder / "alters.txt").read_text().splitlines()]
    assert len(levels) == 32
    first = {words[1]: float(words[-1]) for words in levels[:16]}
    assert [first[f"vtrim_r{bit}"] for bit in range(7, -1, -1)] == [VDD, 0, VDD, 0, 0, 0, VDD, VDD]
    assert [first[f"vtrim_f{bit}"] for bit in range(7, -1, -1)] == [0, 0, 0, VDD, 0, 0, 0, 0]
    assert {float(words[-1]) for words in levels[16:24]} == {VDD}
    assert (folder / "01_first.log").read_text().startswith("Initial Transient Solution")
    assert "Vtrim_r7 strim_r7 0" in (folder / "session.sp").read_text()


def session_commands(folder):
    return [line.strip() for line in (folder / "commands.txt").read_text().splitlines()]


def test_session_probe_stops_on_the_last_fb_tap(fake_ngspice, monkeypatch):
    where, folder = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", "good")
    monkeypatch.setenv("FAKE_LAST", "1.8 1.8")
    with dline.Session(where, folder) as session:
        session.probe(0, 0, "probe")
    commands = session_commands(folder)
    assert "stop when v(xdut.fn22) > 1.35" in commands
    assert commands.index("stop when v(xdut.fn22) > 1.35") < commands.index("run")
    assert "resume" not in commands
    assert commands.index("run") < commands.index(next(line for line in commands if line.startswith("wrdata")))


@pytest.mark.parametrize("ref, fb, resumed", [("0.2", "1.8", True), ("1.8", "0.9", False), ("0.2", "0.9", False)])
def test_session_probe_waits_for_a_later_ref_line(fake_ngspice, monkeypatch, ref, fb, resumed):
    where, folder = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", "good")
    monkeypatch.setenv("FAKE_LAST", f"{ref} {fb}")
    with dline.Session(where, folder) as session:
        session.probe(255, 0, "probe")
    commands = session_commands(folder)
    assert ("stop when v(xdut.rn7) > 1.35" in commands) == resumed
    assert ("resume" in commands) == resumed


@pytest.mark.parametrize("mode", ["error", "dies", "silent", "mute"])
def test_session_fails_on_an_error_a_lost_process_or_a_missing_table(fake_ngspice, monkeypatch, mode):
    where, folder = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", mode)
    with dline.Session(where, folder) as session:
        with pytest.raises(SimulationError):
            session.probe(0, 0, "probe")


def test_calibrate_of_a_sample_probes_no_range_ends(monkeypatch, tmp_path):
    monkeypatch.setattr(dline, "simulate", stand_in_lines(101.9, 76.1, fine_step=0.3e-12))
    monkeypatch.setattr(dline, "Session", OneShot)
    samples, paths = {"ref": {}, "fb": {}}, {}
    result = dline.calibrate(SS, T_V, tmp_path, log=lambda text: None, detector=False, samples=samples,
                             paths=paths, through=True, ends=False)
    assert 0 not in samples["ref"] and 255 not in samples["fb"]
    assert OneShot.runs[0] == (dline.nearest({}, TAU_R, dline.TYPICAL["ss"]["ref"]),
                               dline.nearest({}, TAU_F, dline.TYPICAL["ss"]["fb"]))
    assert result["runs"]["search"] <= 4 and result["runs"]["full"] == 1
    assert dline.width(result["trim_f"]) == 102
    assert dline.width(result["trim_r"]) == 76


def test_calibrate_probes_the_ends_where_the_corner_has_no_typical_curve(monkeypatch, tmp_path):
    monkeypatch.setattr(dline, "simulate", stand_in_lines(60.3, 40.2))
    monkeypatch.setattr(dline, "Session", OneShot)
    samples = {"ref": {}, "fb": {}}
    dline.calibrate({"name": "ff", "vdd": VDD}, T_V, tmp_path, log=lambda text: None, detector=False,
                    samples=samples, paths={}, through=True, ends=False)
    assert OneShot.runs[:2] == [(0, 0), (255, 255)]


def test_coarse_codes_of_a_middle_and_an_end_setting():
    assert dline.coarse_codes(dline.trim_code(3, 9)) == {dline.trim_code(2, 31), dline.trim_code(3, 0),
                                                         dline.trim_code(3, 31), dline.trim_code(4, 0)}
    assert dline.coarse_codes(dline.trim_code(0, 9)) == {0, dline.trim_code(0, 31), dline.trim_code(1, 0)}
    assert dline.coarse_codes(255) == {dline.trim_code(6, 31), dline.trim_code(7, 0), 255}


def test_calibrate_spends_idle_slots_on_spare_codes(monkeypatch, tmp_path):
    monkeypatch.setattr(dline, "simulate", stand_in_lines(120.2, 70.4, fine_step=0.25e-12))
    monkeypatch.setattr(dline, "Session", OneShot)
    plain = dline.calibrate(SS, T_V, tmp_path, log=lambda text: None, detector=False, paths={}, through=True,
                            ends=False)
    plain_runs = list(OneShot.runs)
    samples = {"ref": {}, "fb": {}}
    result = dline.calibrate(SS, T_V, tmp_path, log=lambda text: None, detector=False, samples=samples, paths={},
                             through=True, ends=False, spare=lambda line, code: sorted(dline.coarse_codes(code)))
    assert (result["trim_r"], result["trim_f"]) == (plain["trim_r"], plain["trim_f"])
    assert len(OneShot.runs) == len(plain_runs)
    spent = [run for run, old in zip(OneShot.runs, plain_runs) if run != old]
    assert spent
    for trim_r, trim_f in spent:
        assert trim_r in dline.coarse_codes(result["trim_r"]) or trim_f in dline.coarse_codes(result["trim_f"])


def test_tolerance_steps_switch_trtol_at_each_stretch():
    steps = dline.tolerance_steps([(11e-9, 21e-9), (31e-9, None)], 42e-9)
    assert steps == ["stop when time > 1.1e-08", "run", "delete all", "option trtol=7",
                     "stop when time > 2.1e-08", "resume", "delete all", "option trtol=1",
                     "stop when time > 3.1e-08", "resume", "delete all", "option trtol=7",
                     "resume"]
    assert dline.tolerance_steps([], 42e-9) == ["run"]


@pytest.mark.parametrize("loose", [[(21e-9, 11e-9)], [(11e-9, 21e-9), (15e-9, None)], [(11e-9, None), (31e-9, 35e-9)],
                                   [(11e-9, 50e-9)], [(-1e-9, 5e-9)]])
def test_tolerance_steps_refuse_stretches_out_of_order_or_outside_the_run(loose):
    with pytest.raises(ValueError):
        dline.tolerance_steps(loose, 42e-9)


def test_reset_stretches_leave_every_edge_and_ld_at_the_tight_tolerance():
    stretches = dline.reset_stretches(3)
    assert len(stretches) == 3 and stretches[-1][1] is None
    for k, (start, end) in enumerate(stretches):
        rise = dline.START + k * dline.PERIOD
        assert rise + dline.LD_DELAY / 600e6 < start < rise + dline.REF_HIGH
        if end is not None:
            assert rise + dline.REF_HIGH < end < rise + dline.PERIOD


def test_measure_runs_the_resets_loose(monkeypatch, tmp_path):
    seen = {}
    simulate = stand_in()

    def spy(*args, **options):
        seen.update(options)
        return simulate(*args, **options)
    monkeypatch.setattr(dline, "simulate", spy)
    dline.measure(WHERE, 0, 0, tmp_path, "taps", ref_taps=[0, 3], fb_taps=[0, 5, 22], dco_period=1 / 900e6)
    assert seen["loose"] == dline.reset_stretches(4)
    monkeypatch.setattr(dline, "kit_cells", lambda folder: tmp_path / "kit_cells.spice")
    text = dline.deck(dict(WHERE, header=tmp_path / "h", netlist=tmp_path / "n"), 0, 0, [(0, 0, 0.0)] * 4, tmp_path,
                      loose=seen["loose"])
    control = text.split(".control")[1]
    assert control.count("option trtol=7") == 4 and control.count("option trtol=1") == 3
    assert control.index("save") < control.index("run") < control.index("wrdata")


def test_measure_refuses_an_ld_inside_the_loose_stretch(monkeypatch, tmp_path):
    monkeypatch.setattr(dline, "simulate", stand_in())
    dline.measure(WHERE, 0, 0, tmp_path, "taps", ref_taps=[0], fb_taps=[0], dco_period=1 / 600e6)
    with pytest.raises(ValueError):
        dline.measure(WHERE, 0, 0, tmp_path, "taps", ref_taps=[0], fb_taps=[0], dco_period=1 / 400e6)


def test_probe_stops_before_ref_falls():
    assert dline.PROBE_SPAN < dline.REF_HIGH
    assert dline.PROBE_SPAN > 22 * 300e-12 + 1e-9


def test_fitted_follows_the_samples_once_three_widths_are_probed():
    shape = dline.TYPICAL["ss"]["fb"]
    straight = {code: 40e-12 + np.arange(dline.FB_TAPS) * (60e-12 + 0.3e-12 * dline.width(code))
                for code in (0, 100)}
    assert dline.fitted(straight, shape) == shape
    straight[255] = 40e-12 + np.arange(dline.FB_TAPS) * (60e-12 + 0.3e-12 * dline.width(255))
    tau = dline.curve(dline.fitted(straight, shape), dline.WIDTHS)
    assert tau == pytest.approx(60e-12 + 0.3e-12 * dline.WIDTHS, abs=0.05e-12)
    bent = {code: curved("tt")(code, "ref") for code in (0, 70, 120, 255)}
    tau = dline.curve(dline.fitted(bent, shape), dline.WIDTHS)
    assert tau == pytest.approx(dline.curve(dline.TYPICAL["tt"]["ref"], dline.WIDTHS), abs=0.05e-12)


def test_rise_is_the_derivative_of_the_curve():
    for shape in ((47e-12, 170e-12, 220.0), (50e-12, 0.4e-12, math.inf)):
        for here in (0.0, 60.0, 150.0):
            numeric = (dline.curve(shape, here + 0.01) - dline.curve(shape, here - 0.01)) / 0.02
            assert dline.rise(shape, here) == pytest.approx(float(numeric), rel=1e-6)
    assert dline.rise((47e-12, 170e-12, 220.0), 107.0) == pytest.approx(170e-12 * 220 / 327 ** 2, rel=1e-12)


def test_slope_follows_the_mean_step_past_the_wobble_of_single_codes():
    taps = curved("tt", wobble=0.15e-12)
    code = dline.trim_code(4, 19)
    samples = {c: taps(c, "fb") for c in (0, 255, code, code + 1)}
    wanted = dline.rise(dline.TYPICAL["tt"]["fb"], dline.width(code))
    assert dline.slope(samples, code, dline.TYPICAL["tt"]["fb"]) == pytest.approx(wanted, rel=0.03)
    near = {c: taps(c, "fb") for c in (code, code + 1, code + 3)}
    assert dline.slope(near, code, dline.TYPICAL["tt"]["fb"]) == pytest.approx(wanted, rel=1e-9)
    assert dline.slope(near, code) == pytest.approx(
        (dline.unit_delay(near[code + 3]) - dline.unit_delay(near[code])) / 3, rel=1e-9)


def test_setting_step_is_the_mean_fine_step_of_the_coarse_setting():
    samples = samples_of(linear_tau)["fb"]
    assert dline.setting_step(samples, dline.trim_code(3, 17)) == pytest.approx(STEP, rel=1e-9)
    samples[dline.trim_code(3, 31)] = samples[dline.trim_code(3, 31)] + np.arange(dline.FB_TAPS) * 3.1e-12
    assert dline.setting_step(samples, dline.trim_code(3, 0)) == pytest.approx(STEP + 0.1e-12, rel=1e-9)
    del samples[dline.trim_code(5, 0)]
    with pytest.raises(ValueError):
        dline.setting_step(samples, dline.trim_code(5, 9))


# ---------------------------------------------------------------- bench on stand-in lines
def bench_module():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "dline.py"
    spec = importlib.util.spec_from_file_location("dline_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("seed", ["", "3"])
def test_bench_prints_its_figures_from_stand_in_lines(monkeypatch, tmp_path, capsys, seed):
    bench = bench_module()
    where = {"name": "ss", "vdd": VDD, "seed": seed, "folder": tmp_path}
    monkeypatch.setattr(bench.spice, "corner", lambda: where)
    monkeypatch.setattr(dline, "simulate", stand_in_lines(101.9, 76.1, fine_step=0.3e-12))
    monkeypatch.setattr(dline, "Session", OneShot)
    bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    figures = {name: float(value) for name, value in printed.items()}
    assert figures["extra_edges"] == 0
    assert figures["mux_spread_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["span_ns"] == pytest.approx(dline.span(lines()) * 1e9, abs=0.01)
    assert "offset_ps" not in figures
    if seed:
        assert "residual_ratio" not in figures and "trim_miss_600_ps" not in figures
        assert figures["probes_600"] <= 4
    else:
        assert figures["trim_step_600_ps"] == pytest.approx(0.3, rel=1e-3)
        assert figures["residual_ratio"] == pytest.approx(
            figures["residual_ps"] / (math.sqrt((22 ** 2 - 1) / 12) * 0.3), rel=1e-3)
        assert figures["fine_step_ps"] == pytest.approx(0.3, rel=1e-3)
        assert figures["trim_miss_600_ps"] == 0
