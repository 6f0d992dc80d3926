# ----------------------------------------------------------------------------
# test_fits.py  fit arithmetic on known answers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from boxtick import fits
from boxtick.measure import MeasureError

GAIN = 176e-6


def table(codes, base=700e6, gain=GAIN):
    return [base * math.exp(gain * code) for code in codes]


# ---------------------------------------------------------------- channel word
def test_channel_word_lands_on_the_target():
    codes = [0, 256, 480, 496, 512, 528, 544, 768, 1023]
    target = 700e6 * math.exp(GAIN * 500.25)
    word, slope = fits.channel_word(codes, table(codes), target)
    assert word == round(500.25 * 32)
    assert slope == pytest.approx(GAIN * 1e6, rel=1e-6)


def test_channel_word_catches_a_doubled_gain():
    codes = [0, 256, 480, 496, 512, 528, 544, 768, 1023]
    target = 700e6 * math.exp(GAIN * 500.25)
    word, slope = fits.channel_word(codes, table(codes, gain=2 * GAIN), target)
    assert slope == pytest.approx(2 * GAIN * 1e6, rel=1e-6)
    assert word == pytest.approx(250.125 * 32, abs=1)


def test_channel_word_refuses_a_target_outside_and_a_falling_table():
    codes = [0, 512, 1023]
    with pytest.raises(MeasureError):
        fits.channel_word(codes, table(codes), 600e6)
    with pytest.raises(MeasureError):
        fits.channel_word(codes, table(codes)[::-1], 800e6)
    with pytest.raises(MeasureError):
        fits.channel_word([512, 0, 1023], table([512, 0, 1023]), 800e6)
    with pytest.raises(MeasureError):
        fits.channel_word([0], table([0]), 700e6)


# ---------------------------------------------------------------- table for the behavioural DCO
def test_dco_table_follows_the_samples_and_extends_past_them():
    codes = [16, 256, 512, 768, 1000]
    found = fits.dco_table({"fine_codes": codes, "fine_hz": table(codes)})
    assert found.shape == (1024,)
    assert found == pytest.approx(table(range(1024)), rel=1e-9)


def test_dco_table_refuses_a_garbled_fit():
    with pytest.raises(MeasureError):
        fits.dco_table({"fine_codes": [0, 512, 1023], "fine_hz": [800e6, 790e6, 810e6]})
    with pytest.raises(MeasureError):
        fits.dco_table({"fine_codes": [0], "fine_hz": [800e6]})


# ---------------------------------------------------------------- netlist and noise estimates
NETLIST = """* two cells
.subckt cancel_element vdd vss in out n1 vn
+ cc2 cc1
XMP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Cw1  n1 vss 1.2f
Cw2  out vss 1.6f
Cw3  vss out 0.4f
.ends cancel_element
"""


def test_netlist_ports_and_wire_loads(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert fits.subckt_ports(path, "cancel_element")[-2:] == ["cc2", "cc1"]
    assert fits.wire_capacitance(path, "cancel_element", "out") == pytest.approx(2.0e-15)
    assert fits.wire_capacitance(path, "cancel_element", "n1") == pytest.approx(1.2e-15)
    with pytest.raises(fits.FitError):
        fits.wire_capacitance(path, "cancel_element", "in")
    with pytest.raises(fits.FitError):
        fits.subckt_ports(path, "dco")


def test_spice_numbers():
    assert fits.spice_number("1.6f") == pytest.approx(1.6e-15)
    assert fits.spice_number("25p") == pytest.approx(25e-12)
    assert fits.spice_number("3") == pytest.approx(3.0)
    with pytest.raises(fits.FitError):
        fits.spice_number("1.6 fF")


def test_thermal_jitter_of_a_known_node():
    # kT/C on 1 fF at 300 K is 2.035 mV, over 1 V/ns
    assert fits.thermal_jitter(1e-15, 1e9, 26.85) == pytest.approx(2.035e-12, rel=1e-3)
    assert fits.thermal_jitter(4e-15, 1e9, 26.85) == pytest.approx(2.035e-12 / 2, rel=1e-3)
    assert fits.thermal_jitter(1e-15, 2e9, 26.85) == pytest.approx(2.035e-12 / 2, rel=1e-3)
    with pytest.raises(MeasureError):
        fits.thermal_jitter(0.0, 1e9, 27)
    with pytest.raises(MeasureError):
        fits.thermal_jitter(1e-15, -1e9, 27)


def test_call_with_passes_only_accepted_keywords():
    def calibrate(where, period_s, folder):
        return where, period_s, folder
    assert fits.call_with(calibrate, where=1, period=2, period_s=3, folder=4, log=5) == (1, 3, 4)
    assert np.isfinite(fits.BOLTZMANN)


def test_tap_delay_adds_the_tap_to_the_path_of_tap_zero():
    found = {"tap_f_s": [1.0e-10 + 8e-11 * tap for tap in range(23)],
             "tap_r_s": [2e-10 + 7e-11 * tap for tap in range(8)],
             "fb_path_s": 6e-10, "ref_path_s": 4e-10}
    assert fits.tap_delay(found, "fb", 0) == pytest.approx(6e-10)
    assert fits.tap_delay(found, "fb", 22) == pytest.approx(6e-10 + 22 * 8e-11)
    assert fits.tap_delay(found, "ref", 7) == pytest.approx(4e-10 + 7 * 7e-11)
    with pytest.raises(fits.FitError):
        fits.tap_delay(found, "ref", 8)
    with pytest.raises(fits.FitError):
        fits.tap_delay(found, "fb", -1)


# ---------------------------------------------------------------- detector offset
def saff(offset, skew=0.3e-12, swapped=False):
    """A decide() stand-in whose fb_d lands skew after the asked time, early below the offset."""
    asked_times = []

    def decide(where, trim_r, trim_f, folder, name, lead, asked):
        asked_times.append(asked)
        delta = asked + skew
        return {"delta": delta, "early": int((delta > offset) if swapped else (delta < offset))}
    return decide, asked_times


FOUND = {"trim_r": 42, "trim_f": 58, "lead_s": 1e-11}


def test_detector_offset_inside_the_span_takes_three_decisions(tmp_path):
    decide, asked = saff(-2.7e-12)
    offset = fits.detector({}, tmp_path, FOUND, lambda text: None, decide)
    assert offset == pytest.approx(-2.7e-12, abs=1e-15)
    assert asked == pytest.approx([0.0, -4e-12, -2e-12])


def test_detector_offset_near_an_end_runs_that_end(tmp_path):
    decide, asked = saff(-7.2e-12)
    assert fits.detector({}, tmp_path, FOUND, lambda text: None, decide) == pytest.approx(-6.7e-12, abs=1e-15)
    assert asked[-1] == pytest.approx(-8e-12)


def test_detector_offset_refuses_a_swapped_or_stuck_decision(tmp_path):
    with pytest.raises(fits.FitError):
        fits.detector({}, tmp_path, FOUND, lambda text: None, saff(-2.7e-12, swapped=True)[0])
    with pytest.raises(fits.FitError):
        fits.detector({}, tmp_path, FOUND, lambda text: None, saff(20e-12)[0])
    with pytest.raises(KeyError):
        fits.detector({}, tmp_path, {"trim_r": 42}, lambda text: None, saff(-2.7e-12)[0])


def dense_edges(response, rates=(790e6, 795e6, 799e6)):
    """Edges of a DCO whose rate follows response(t) after each code change of the dense run."""
    begins = np.array([fits.FINE_START - fits.FINE_SETTLE, 81e-9, 122e-9])
    ends = np.append(begins[1:], 163e-9)
    changes = begins[1:] + fits.CODE_RAMP / 2
    times = np.linspace(0, 163e-9, 400001)
    rate = np.full(times.size, rates[0])
    for change, old, new in zip(changes, rates, rates[1:]):
        after = times >= change
        rate[after] += (new - old) * response(times[after] - change)
    counts = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(times))])
    return np.interp(np.arange(1, int(counts[-1])), counts, times), begins, ends


def test_fine_settling_gives_the_time_constant_of_a_first_order_dac():
    edges, begins, ends = dense_edges(lambda t: 1 - np.exp(-t / 2e-9))
    assert fits.fine_settling(edges, begins, ends) == pytest.approx(2e-9, rel=0.02)


def test_fine_settling_holds_an_overshooting_dac_as_no_delay():
    edges, begins, ends = dense_edges(lambda t: 1 + 0.5 * np.exp(-t / 3e-9))
    assert fits.fine_settling(edges, begins, ends) == 0.0


# ---------------------------------------------------------------- band from the probe
PROBED = (1.30e9, 1.55e9, 0.52e9, 0.62e9)      # f at (0, 0), (0, 1023), (63, 0), (63, 1023)


def bank(band, fine):
    """A bank 1/f linear in band between the probed codes, log-linear in fine code."""
    share = band / 63
    low = 1 / ((1 - share) / PROBED[0] + share / PROBED[2])
    high = 1 / ((1 - share) / PROBED[1] + share / PROBED[3])
    return low * (high / low) ** (fine / 1023)


def probed(where, folder, name, bands=(0, 63)):
    """The bank at fine 0 and fine max in each probed band, as dco.probe returns it."""
    return np.array([bank(band, fine) for band in bands for fine in (0, 1023)])


def test_probe_bands_take_the_margin_off_the_envelope(monkeypatch, tmp_path):
    monkeypatch.setattr(fits.dco, "probe", probed)
    bounds, low, high = fits.probe_bands({}, tmp_path)
    assert low[0] == pytest.approx(PROBED[0], rel=1e-12)
    assert high[63] == pytest.approx(PROBED[3], rel=1e-12)
    assert low[21] == pytest.approx(bank(21, 0), rel=1e-12)
    assert high[40] == pytest.approx(bank(40, 1023), rel=1e-12)
    assert bounds[21][0] < low[21] and bounds[21][1] > high[21]


def fake_windows(shift=0):
    """code_windows for a bank whose every band runs `shift` bands slower than the probe's line."""
    runs = []

    def windows(where, folder, name, band, codes, cycles, target, with_mmd=False, modulus=None):
        runs.append(band)
        return np.array([bank(band + shift, code) for code in codes]), None, None, None, None
    return windows, runs


def test_spread_band_keeps_a_band_that_holds_the_channel(monkeypatch, tmp_path):
    windows, runs = fake_windows()
    monkeypatch.setattr(fits, "code_windows", windows)
    target = bank(20, 500)
    band, codes, found = fits.spread_band({}, tmp_path, 20, target)
    assert band == 20 and runs == [20]
    assert list(codes) == list(fits.SPREAD)
    assert found[0] <= target <= found[-1]


def test_spread_band_moves_to_the_slower_neighbour(monkeypatch, tmp_path):
    # every band runs one band faster than the line, so a target at the bottom of band 20's
    # line misses band 20 on the slow side
    windows, runs = fake_windows(-1)
    monkeypatch.setattr(fits, "code_windows", windows)
    target = bank(20, 10)
    band, _, found = fits.spread_band({}, tmp_path, 20, target)
    assert band == 21 and runs == [20, 21]
    assert found[0] <= target <= found[-1]


def test_spread_band_moves_to_the_faster_neighbour(monkeypatch, tmp_path):
    windows, runs = fake_windows(1)
    monkeypatch.setattr(fits, "code_windows", windows)
    target = bank(20, 1013)
    band, _, _ = fits.spread_band({}, tmp_path, 20, target)
    assert band == 19 and runs == [20, 19]


def test_spread_band_fails_past_its_moves(monkeypatch, tmp_path):
    windows, runs = fake_windows()
    monkeypatch.setattr(fits, "code_windows", windows)
    with pytest.raises(fits.FitError, match="none of the bands"):
        fits.spread_band({}, tmp_path, 20, 2.0e9)
    assert runs == [20, 19, 18]


def fake_deck(shift=0):
    """dco.run_deck for a bank whose every band runs `shift` bands slower than the probe's line."""
    runs = []

    def run_deck(where, codes, limits, folder, name):
        runs.append(list(codes))
        for (band, _), (low, high) in zip(codes, limits):
            assert low <= bank(band + shift, 0) and bank(band + shift, 1023) <= high
        return [bank(band + shift, fine) for band, fine in codes], {}
    return run_deck, runs


def middle_band(shift):
    """The band of the shifted bank that holds 795 MHz nearest its middle code, from every band."""
    target = fits.channel_hz(15, 59000)
    low = np.array([bank(band + shift, 0) for band in range(64)])
    high = np.array([bank(band + shift, 1023) for band in range(64)])
    return fits.dco.choose_band(target, low, high)


@pytest.mark.parametrize("shift", [0, 1, -1, 2])
def test_measured_band_is_the_one_a_full_map_would_choose(monkeypatch, tmp_path, shift):
    monkeypatch.setattr(fits.dco, "probe", probed)
    deck, runs = fake_deck(shift)
    monkeypatch.setattr(fits.dco, "run_deck", deck)
    bounds, low, high = fits.probe_bands({}, tmp_path)
    target = fits.channel_hz(15, 59000)
    guess = fits.dco.choose_band(target, low, high)
    band, ends = fits.measured_band({}, tmp_path, bounds, low, high, target)
    assert band == middle_band(shift) == guess - shift
    assert sorted(ends) == list(range(guess - fits.NEIGHBOURS, guess + fits.NEIGHBOURS + 1))
    assert ends[band] == pytest.approx((bank(band + shift, 0), bank(band + shift, 1023)), rel=1e-12)

    # one deck, fine 0 up the bands and fine 1023 back down, so the DAC changes once
    codes = runs[0]
    assert len(runs) == 1 and len(codes) == 2 * len(ends)
    assert sum(1 for a, b in zip(codes, codes[1:]) if a[1] != b[1]) == 1


def test_measured_band_fails_when_no_band_near_the_guess_holds_the_channel(monkeypatch, tmp_path):
    monkeypatch.setattr(fits.dco, "probe", probed)
    bounds, low, high = fits.probe_bands({}, tmp_path)
    monkeypatch.setattr(fits.dco, "run_deck", lambda where, codes, limits, folder, name: (
        [bank(band, fine) * 1.2 for band, fine in codes], {}))
    with pytest.raises(fits.FitError, match="none of bands"):
        fits.measured_band({}, tmp_path, bounds, low, high, fits.channel_hz(15, 59000))


def test_dco_part_keeps_the_estimate_and_the_measured_bands(monkeypatch, tmp_path):
    monkeypatch.setattr(fits.dco, "probe", probed)
    deck, _ = fake_deck(1)
    monkeypatch.setattr(fits.dco, "run_deck", deck)
    codes = np.array([0, 480, 500, 520, 1023])

    def sweep(where, folder, band, modulus, target):
        assert modulus == 16
        return (band + 1, codes, np.array([bank(band + 1, code) for code in codes]), (600e6, 700e6),
                {"div_delay_s": 1e-10})
    monkeypatch.setattr(fits, "fine_sweep", sweep)
    chosen = middle_band(1)
    found = fits.dco_part({}, 15, 59000, tmp_path)
    assert found["band"] == chosen + 1
    bands = np.array(found["bands_hz"])
    assert bands.shape == (64, 2)
    assert list(bands[chosen + 1]) == [600e6, 700e6]
    assert bands[chosen, 0] == pytest.approx(bank(chosen + 1, 0), rel=1e-12)
    assert bands[chosen + 10, 0] == pytest.approx(bank(chosen + 10, 0), rel=1e-12)
    assert any(note.startswith("bands_hz: estimate") for note in found["notes"])
    assert any("moved" in note for note in found["notes"])


# ---------------------------------------------------------------- lanes of the model's fits
def fake_parts(monkeypatch, fail=None):
    def part(name, value):
        def run(*arguments):
            if name == fail:
                raise fits.FitError(f"{name} failed")
            return value
        return run
    bands = ({band: (1.0, 2.0 + band) for band in range(64)}, np.full(64, 1.0), np.full(64, 2.0))
    monkeypatch.setattr(fits, "probe_bands", part("probe", bands))
    monkeypatch.setattr(fits, "dco_part", part("dco", {"band": 3, "notes": ["bands_hz: estimate"]}))
    monkeypatch.setattr(fits, "noise_part", lambda where, found, folder, bounds: (
        part("noise", {"sources": {}, "bounds": bounds})()))
    monkeypatch.setattr(fits, "line_part", part("lines", {"trim_f": 1}))
    monkeypatch.setattr(fits, "detector_part", part("detector", {"saff_offset_s": -3e-12}))
    monkeypatch.setattr(fits, "ramp_part", part("ramp", {"saff_slope": 1e10}))
    monkeypatch.setattr(fits, "tuning_map", part("map", (np.arange(64) + 10.0, np.arange(64) + 20.0)))
    handed = {}

    def assemble(where, nint, nfrac, folder, dco_found, lines_found, noise, minutes):
        handed.update(dco=dco_found, lines=lines_found, noise=noise, minutes=minutes)
        return handed
    monkeypatch.setattr(fits, "assemble", assemble)
    return handed


def test_measure_takes_the_map_over_the_estimate(monkeypatch, tmp_path):
    handed = fake_parts(monkeypatch)
    fits.measure({}, 15, 59000, tmp_path, log=lambda text: None)
    bands = np.array(handed["dco"]["bands_hz"])
    assert bands[5].tolist() == [15.0, 25.0]
    assert [note for note in handed["dco"]["notes"] if note.startswith("bands_hz")] == [
        f"bands_hz: one window of {fits.MAP_PERIODS} cycles a code, {fits.MAP_STEPS} steps a cycle at the fastest code"]
    assert handed["noise"] == {"sources": {}, "bounds": (1.0, 5.0)}
    assert handed["lines"] == {"trim_f": 1, "saff_offset_s": -3e-12, "saff_slope": 1e10}
    assert set(handed["minutes"]) == {"fit_probe_minutes", "fit_dco_minutes", "fit_noise_minutes", "fit_ramp_minutes",
                                      "fit_line_minutes", "fit_detector_minutes", "fit_map_minutes"}


@pytest.mark.parametrize("failing", ["probe", "dco", "noise", "ramp", "lines", "detector", "map"])
def test_measure_fails_when_any_part_fails(monkeypatch, tmp_path, failing):
    fake_parts(monkeypatch, fail=failing)
    with pytest.raises(fits.FitError, match=f"{failing} failed"):
        fits.measure({}, 15, 59000, tmp_path, log=lambda text: None)


CELLS = """* detector and element wire loads
.subckt cancel_saff vdd vss clk data early late
Cw1 inp vss 2f
.ends cancel_saff
.subckt cancel_element vdd vss in out n1 vn
Cw2 out vss 1f
.ends cancel_element
"""


def parts_for_assemble():
    dco_found = {"band": 19, "fine_codes": [0, 1023], "fine_hz": [7e8, 8e8], "kdco_ppm": 190.0,
                 "preset_fine15": 7000, "bands_hz": [[7e8, 8e8]] * 64, "notes": ["band: chosen"]}
    lines_found = {"trim_f": 100, "trim_r": 50, "tau_f_s": 78e-12, "tau_r_s": 68e-12, "trim_table": {},
                   "tap_f_s": [0.0], "tap_r_s": [0.0], "pin_skew_s": 1e-11, "fb_path_s": 5e-10,
                   "ref_path_s": 4e-10, "saff_offset_s": -3e-12, "saff_slope": 1e10}
    return dco_found, lines_found


def test_assemble_without_noise_leaves_the_estimate_out(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    where = {"name": "tt", "netlist": netlist, "temp": 27.0, "vdd": 1.8}
    dco_found, lines_found = parts_for_assemble()
    found = fits.assemble(where, 15, 59000, tmp_path, dco_found, lines_found, None,
                          {"fit_dco_minutes": 2.0, "fit_line_minutes": 3.0})
    assert "dco_noise" not in found
    assert "dco_noise: not fitted, because no figure of this bench reads it" in found["notes"]
    assert found["notes"].count("band: chosen") == 1
    assert found["fit_minutes"] == pytest.approx(5.0)
    assert found["saff_offset_s"] == -3e-12
    assert found["saff_sigma_s"] == pytest.approx(math.sqrt(2) * fits.thermal_jitter(2e-15, 1e10, 27.0))
    assert (tmp_path / "fits.json").is_file()


def test_assemble_keeps_the_noise_it_is_given(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    where = {"name": "tt", "netlist": netlist, "temp": 27.0, "vdd": 1.8}
    dco_found, lines_found = parts_for_assemble()
    found = fits.assemble(where, 15, 59000, tmp_path, dco_found, lines_found, {"sources": {"ring": [1.0]}}, {})
    assert found["dco_noise"] == {"sources": {"ring": [1.0]}}
    del lines_found["saff_offset_s"]
    with pytest.raises(KeyError):
        fits.assemble(where, 15, 59000, tmp_path, dco_found, lines_found, None, {})


def test_noise_part_runs_the_estimate_at_the_channel_codes(monkeypatch, tmp_path):
    asked = {}

    def estimate(where, band, fine10, folder, bounds=(1.0, 2.0)):
        asked.update(band=band, fine10=fine10, folder=folder, bounds=bounds)
        return {"sources": {"ring": [0.0]}}
    monkeypatch.setattr(fits.dco_noise, "estimate", estimate)
    found = fits.noise_part({}, {"band": 19, "preset_fine15": 7049}, tmp_path, (6.5e8, 9.0e8))
    assert found == {"sources": {"ring": [0.0]}}
    assert asked == {"band": 19, "fine10": 220, "folder": tmp_path / "dco_noise", "bounds": (6.5e8, 9.0e8)}
