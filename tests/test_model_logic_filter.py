# ----------------------------------------------------------------------------
# test_model_logic_filter.py  the model's loop filter in the logic's units
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boxtick import model as m  # noqa: E402
from boxtick.model_logic import FRAC, LoopFilter  # noqa: E402

KP16 = 64                       # K_P of 4 LSB, so that every step lands on the word grid
UNIT = KP16 << 7                # K_P in integral units


def settle(loop):
    """Two balanced windows of alternating decisions: the second sets a pending shift."""
    for index in range(2 * m.GEAR_WINDOW):
        loop.step(early=bool(index % 2))
    assert loop.pending


# ---------------------------------------------------------------- steps
def test_track_steps_are_k_p_and_a_sixty_fourth():
    loop = LoopFilter(10000, KP16 / 16, "track")
    assert loop.step(early=False) == 10004
    assert loop.integ == (10000 << FRAC) + UNIT // 64
    assert loop.step(early=True) == 9996
    assert loop.integ == 10000 << FRAC


@pytest.mark.parametrize("probe, late, early", [(1, 10012, 10004), (-1, 9996, 9988)])
def test_track_probe_moves_both_words_by_two_k_p(probe, late, early):
    assert LoopFilter(10000, KP16 / 16, "track").step(early=False, probe=probe) == late
    assert LoopFilter(10000, KP16 / 16, "track").step(early=True, probe=probe) == early


def test_acq_steps():
    loop = LoopFilter(10000, KP16 / 16, "acq16")
    assert loop.step(early=True) == 10000 - 64
    assert loop.integ == (10000 << FRAC) - UNIT


# ---------------------------------------------------------------- shift
def test_shift_loads_the_mean_and_steps_in_the_new_gear_one_ld_later():
    loop = LoopFilter(10000, KP16 / 16, "acq16")
    settle(loop)
    integral, load = loop.integ, loop.load_bits
    assert load >= integral
    assert loop.step(early=False) == (integral + 16 * UNIT + 1024) >> FRAC
    assert loop.gear == "mid4" and loop.integ == load and loop.first
    assert loop.step(early=False) == (load + 4 * UNIT + 1024) >> FRAC
    assert loop.integ == load + UNIT // 4


@pytest.mark.parametrize("gear, late, bound", [("acq16", True, 16), ("acq16", False, -16), ("mid4", True, 8),
                                               ("mid4", False, -8)])
def test_shift_holds_a_far_mean_at_its_bound(gear, late, bound):
    loop = LoopFilter(10000, KP16 / 16, gear)
    settle(loop)
    integral = loop.integ
    loop.load_bits = integral + (100 if late else -100) * UNIT
    loop.step(early=not late)
    assert loop.integ == integral + bound * UNIT


def test_forced_shift_against_the_decision_keeps_the_integral():
    loop = LoopFilter(10000, KP16 / 16, "acq16")
    settle(loop)
    loop.load_bits = loop.integ - 100 * UNIT
    for _ in range(m.GEAR_WINDOW - 1):
        loop.step(early=False)
    integral = loop.integ
    loop.step(early=False)
    assert loop.gear == "mid4" and loop.integ == integral


# ---------------------------------------------------------------- inputs
@pytest.mark.parametrize("word, kp", [(10000.5, 4.0), (-1, 4.0), (32768, 4.0), (10000, 4.01), (10000, -1.0)])
def test_garbled_inputs_fail(word, kp):
    with pytest.raises(ValueError):
        LoopFilter(word, kp, "acq16")
