# ----------------------------------------------------------------------------
# test_dco_second_cut.py  slope figures of the DCO second-cut runs
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from boxtick.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("dco_second_cut",
                                              Path(__file__).resolve().parents[1] / "tools" / "dco_second_cut.py")
cut = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cut)

CODES = np.array(cut.SLOPE_CODES, float)


def ramp(gains):
    """f at CODES from 800 MHz with the given ppm a code between neighbouring codes."""
    return 800e6 * np.exp(np.concatenate(([0.0], np.cumsum(np.asarray(gains) * np.diff(CODES) * 1e-6))))


def test_slope_figures_take_the_codes_below_the_middle():
    # gains fall from 320 to 20 ppm, 20 ppm a segment; the range is ln(f1023/f0)
    gains = 320 - 20 * np.arange(16.0)
    found = ramp(gains)
    span = np.log(found[-1] / found[0])
    figures = cut.slope_figures(found, CODES, gains, 3.0)
    reach = 1023 * np.log(1.03) / span
    spare = 1023 * np.log(1.003) / span
    assert figures["used_low_code"] == pytest.approx(512 - reach - spare)
    assert figures["used_high_code"] == pytest.approx(512 + spare)
    # segments 320..384 up to 512..576 lie inside, so 220 down to 160 ppm
    assert 320 < 512 - reach - spare < 384 and 512 + spare < 576
    assert figures["gain_max_ppm"] == pytest.approx(220)
    assert figures["gain_min_ppm"] == pytest.approx(160)
    assert figures["slope_ratio"] == pytest.approx(220 / 160)
    assert figures["gain_min_symmetric_ppm"] < figures["gain_min_ppm"]
    assert figures["gain_mid_ppm"] == pytest.approx(170)
    assert figures["fine_range_band_pct"] == pytest.approx((np.exp(span) - 1) * 100)


def test_slope_figures_follow_a_rising_slope_too():
    gains = 20 + 20 * np.arange(16.0)
    figures = cut.slope_figures(ramp(gains), CODES, gains, 3.0)
    assert figures["gain_min_ppm"] == pytest.approx(120)
    assert figures["gain_max_ppm"] == pytest.approx(180)


def test_slope_figures_refuse_garbled_runs():
    gains = np.full(16, 150.0)
    found = ramp(gains)
    with pytest.raises(MeasureError):
        cut.slope_figures(found[:-1], CODES, gains, 3.0)
    with pytest.raises(MeasureError):
        cut.slope_figures(np.where(CODES == 512, np.nan, found), CODES, gains, 3.0)
    with pytest.raises(MeasureError):
        cut.slope_figures(found[::-1], CODES, gains, 3.0)
    with pytest.raises(MeasureError):
        cut.slope_figures(found, CODES, gains, 0.0)


def bank(band, fine):
    """A bank whose bands slow by 2 % and whose fine range is 20 %, concave in code."""
    return 1200e6 / 1.02 ** band * (1 + 0.2 * np.sqrt(fine / 1023))


def test_channel_takes_band_search_rule_and_moves_its_window(monkeypatch):
    monkeypatch.setattr(cut, "codes_deck", lambda where, codes, name, slot=30e-9, frequency=2e9:
                        [bank(band, fine) for band, fine in codes])
    lows = np.array([bank(band, 0) for band in range(64)])
    # an envelope that puts every band 15 bands too fast, so the first bands read miss 800 MHz
    band, fine, step = cut.channel({}, lows * 1.02 ** 15, lows * 1.2 * 1.02 ** 15, 800e6)
    middle = np.array([bank(b, 512) for b in range(64)])
    assert band == max(b for b in range(64) if middle[b] > 800e6)
    assert middle[band + 1] < 800e6
    assert step == pytest.approx(2.0)
    assert fine < 512
    assert bank(band, fine) == pytest.approx(800e6, rel=0.005)


def test_channel_refuses_a_bank_that_does_not_slow(monkeypatch):
    monkeypatch.setattr(cut, "codes_deck", lambda where, codes, name, slot=30e-9, frequency=2e9:
                        [bank(-band, fine) for band, fine in codes])
    lows = np.array([bank(band, 0) for band in range(64)])
    with pytest.raises(MeasureError):
        cut.channel({}, lows, lows * 1.2, 800e6)
