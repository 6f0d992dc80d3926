# ----------------------------------------------------------------------------
# test_logic_fits.py  plants for the logic testbench from block figures
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

import plant_fits  # noqa: E402
from boxtick import model  # noqa: E402


def test_landing_table_reads():
    figures = plant_fits.landing_figures()
    assert set(figures) == {"tt", "ss", "ff"}
    assert figures["ss"]["fine_step_ppm"] == pytest.approx(111.4)
    assert figures["ff"]["fmax_mhz"] > figures["tt"]["fmax_mhz"] > figures["ss"]["fmax_mhz"]


@pytest.mark.parametrize("text", ["", "corner a b\ntt 1\n", "corner a b\ntt 1 x\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(plant_fits.FiguresError):
        plant_fits.landing_figures(path)


def test_bands_span_fmin_to_fmax():
    bands = plant_fits.tuning_bands(400e6, 1200e6, 150.0)
    assert bands[0][1] == pytest.approx(1200e6)
    assert bands[-1][0] == pytest.approx(400e6)
    assert bands[10][1] / bands[10][0] == pytest.approx((1 + 150e-6) ** 1023)
    assert all(high > low for low, high in bands)
    assert all(later[1] < earlier[1] for earlier, later in zip(bands, bands[1:]))


def test_plant_gain_matches_figure():
    fits = plant_fits.from_figures("tt", 16, 19661)
    tuning = model.Tuning(fits)
    band = fits["band"]
    step = (tuning.hz(band, 600) / tuning.hz(band, 400)) ** (1 / 200) - 1
    assert step * 1e6 == pytest.approx(176.1, rel=1e-3)
    target = (16 + 19661 / 65536) * 50e6
    assert tuning.hz(band, 0) <= target <= tuning.hz(band, 1023)


def test_trims_rest_where_named():
    fits = plant_fits.from_figures("tt", 16, 19661, trim_f=150, trim_r=140)
    period = 1 / ((16 + 19661 / 65536) * 50e6)
    curve_f = model.trim_curve(fits["trim_table"], "f")
    curve_r = model.trim_curve(fits["trim_table"], "r")
    assert curve_f[150] == pytest.approx(period / 16, rel=1e-6)
    assert curve_r[140] == pytest.approx(7 * period / 128, rel=1e-6)
    assert curve_f[151] > curve_f[150]


def test_channel_outside_every_band_fails():
    figures = plant_fits.landing_figures()
    figures["tt"] = dict(figures["tt"], fmax_mhz=700.0)
    with pytest.raises(plant_fits.FiguresError):
        plant_fits.from_figures("tt", 18, 0, figures=figures)
