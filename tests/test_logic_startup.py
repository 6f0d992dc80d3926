# ----------------------------------------------------------------------------
# test_logic_startup.py  the model's start-up against the logic's schedule
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

import plant_fits  # noqa: E402
from boxtick import model as m  # noqa: E402
from boxtick import model_logic as logic  # noqa: E402

F_REF = plant_fits.F_REF
NINT, NFRAC = 15, 59000


@pytest.fixture(scope="module")
def fits():
    return plant_fits.from_figures("tt", NINT, NFRAC)


def test_start_up_cycles_known_answer():
    # BAND: six bits of 6 + 32 cycles; FLL: two gain counts, the reciprocal, counts of 64 and 128,
    # each corrected word 14 cycles behind its count for the serial product
    assert logic.startup_cycles() == {"bias": 75, "band": 230, "fll": 546, "align": 8}


def test_cold_start_keeps_the_logic_timing(fits):
    result = logic.cold_start(fits, NINT, NFRAC, 50.0, noise=False, cycles=600)
    cycles = logic.startup_cycles()
    first = 0.5 / F_REF
    fll = m.RESET_CYCLES + cycles["bias"] + cycles["band"]
    assert result["fll_us"] == pytest.approx((first + fll / F_REF) * 1e6)
    assert result["align_us"] == pytest.approx((first + (fll + cycles["fll"]) / F_REF) * 1e6)
    assert result["acq_us"] == pytest.approx((first + (fll + cycles["fll"] + cycles["align"]) / F_REF) * 1e6)


def test_cold_start_counts_on_the_schedule(fits, monkeypatch):
    words, counts = [], []
    set_word, count = logic.Logic.set_word, logic.Logic.count

    def record_word(self, edge, word):
        words.append(edge)
        set_word(self, edge, word)

    def record_count(self, edge, cycles):
        counts.append((edge, cycles))
        return count(self, edge, cycles)

    monkeypatch.setattr(logic.Logic, "set_word", record_word)
    monkeypatch.setattr(logic.Logic, "count", record_count)
    logic.cold_start(fits, NINT, NFRAC, 50.0, noise=False, cycles=16)

    band_start = m.RESET_CYCLES + m.BIAS_CYCLES + m.START_CYCLES
    band, band_done = logic.band_schedule()
    assert counts[:6] == [(band_start + sample, window) for _, sample, window in band]

    fll_start = band_start + band_done + m.DONE_CYCLES + m.START_CYCLES
    fll, fll_done = logic.fll_schedule()
    assert words == [fll_start + code for code, _, _ in fll] + [fll_start + fll_done]
    assert counts[6:] == [(fll_start + sample, window) for _, sample, window in fll]

