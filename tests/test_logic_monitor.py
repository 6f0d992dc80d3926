# ----------------------------------------------------------------------------
# test_logic_monitor.py  monitor thresholds, wander, windows and figures
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))
sys.path.insert(0, str(ROOT / "benches"))

import harness  # noqa: E402
import logic  # noqa: E402
import monitor  # noqa: E402
import plant_fits  # noqa: E402
from boxtick import model  # noqa: E402

F_REF = 50e6


def flat_noise(level_dbc, carrier_hz=800e6):
    offsets = [1e4, 1e5, 1e6, 1e7]
    return {"carrier_hz": carrier_hz, "offsets_hz": offsets, "sources": {"flat": [level_dbc] * 4},
            "total": [level_dbc] * 4}


# ---------------------------------------------------------------- threshold and skew
@pytest.mark.parametrize("nint, nfrac, counts", [(16, 0, 82), (12, 0, 61), (18, 0, 92), (16, 19661, 83)])
def test_threshold_is_half_a_percent_of_the_count(nint, nfrac, counts):
    assert monitor.threshold_counts(nint, nfrac) == counts


def test_threshold_scales_with_share():
    assert monitor.threshold_counts(16, 0, share=0.01) == 164
    with pytest.raises(monitor.MonitorError):
        monitor.threshold_counts(18, 0, share=0.3)
    with pytest.raises(monitor.MonitorError):
        monitor.threshold_counts(12, 0, share=1e-5)


def test_skew_is_seven_dco_periods():
    assert monitor.pre_skew_s(16, 0, F_REF) == pytest.approx(7 / 800e6)
    assert monitor.pre_skew_s(12, 0, F_REF) == pytest.approx(7 / 600e6)


# ---------------------------------------------------------------- DCO wander
def test_wander_of_flat_time_noise():
    fits = {"f_ref_hz": F_REF, "dco_noise": flat_noise(-100.0)}
    level = 2 / (2 * math.pi * 800e6) ** 2 * 1e-10
    assert monitor.wander_s(fits) == pytest.approx(math.sqrt(level * F_REF), rel=1e-3)


def test_wander_of_the_design_target():
    """1/f^2 noise: L(f) f^2 tau / f0^2, cut at half the reference rate."""
    fits = plant_fits.from_figures("tt", 16, 0)
    level = 10 ** (plant_fits.DESIGN_L_1MHZ_DBC / 10) * 1e12 / plant_fits.DESIGN_CARRIER_HZ ** 2 / F_REF
    share = quad(lambda x: math.sin(x) ** 2 / x ** 2, 0, math.pi / 2)[0] / (math.pi / 2)
    assert monitor.wander_s(fits) == pytest.approx(math.sqrt(level * share), rel=0.01)


def test_wander_matches_the_plant_draws():
    fits = plant_fits.from_figures("ss", 12, 0)
    noise = model.DcoNoise(fits, np.random.default_rng(3))
    draws = np.array([noise.step() for _ in range(8 * noise.BLOCK)])
    assert np.std(draws) == pytest.approx(monitor.wander_s(fits), rel=0.03)


def test_wander_without_noise_fails():
    with pytest.raises(monitor.MonitorError):
        monitor.wander_s({"f_ref_hz": F_REF})


def test_worst_wander_either_order():
    quiet = {"f_ref_hz": F_REF, "dco_noise": flat_noise(-100.0)}
    loud = {"f_ref_hz": F_REF, "dco_noise": flat_noise(-94.0)}
    assert monitor.worst_wander({"tt": quiet, "ss": loud})[0] == "ss"
    assert monitor.worst_wander({"ss": loud, "tt": quiet})[0] == "ss"
    assert monitor.worst_wander({"ff": quiet, "tt": quiet})[0] == "ff"
    with pytest.raises(monitor.MonitorError):
        monitor.worst_wander({})


# ---------------------------------------------------------------- windows
def test_windows_count_from_the_mark():
    windows = monitor.Windows(16384)
    windows.observe(1, 1, 16000)
    windows.mark()
    for end, alarm, count in [(0, 1, 0), (1, 0, 16450), (0, 0, 0), (1, 1, 16548), (1, 1, 16548)]:
        windows.observe(end, alarm, count)
    assert windows.count == 3
    assert windows.until_flag == 2
    assert windows.flags == 2
    assert windows.error_max == pytest.approx(164)


def test_windows_without_flag():
    windows = monitor.Windows(12288)
    windows.mark()
    windows.observe(1, 0, 12287)
    windows.observe(1, 0, 12290)
    assert windows.until_flag is None and windows.flags == 0
    assert windows.error_max == pytest.approx(2)


# ---------------------------------------------------------------- harness plant
def test_held_dco_ignores_codes():
    tuning = model.Tuning(plant_fits.from_figures("tt", 16, 0))
    held = harness.HeldTuning(tuning, 808e6)
    assert held.hz(0, 0) == held.hz(63, 1023) == 808e6
    assert held.slope_ppm(10, 512) == tuning.slope_ppm(10, 512)


def skewed_harness(skew_periods):
    fits = plant_fits.from_figures("tt", 16, 0)
    plant = model.Plant(fits, seed=1, noise=False, codes=(fits["band"], fits["preset_fine15"] >> 5))
    bench = harness.Harness(None, plant)
    bench.pre_offset, bench.pre_index = 0, 8
    bench.set_pre_skew(skew_periods / plant.frequency, 1 / plant.frequency)
    return bench, plant


def test_skewed_state_runs_ahead_of_clk_pre():
    """Nine edges in, before the delayed ph[7] toggle: state 9 with a skew, held at 7 without."""
    bench, plant = skewed_harness(7)
    time = plant.time_of(9.5)
    assert bench._pre_time() > time
    assert bench._johnson_state(time) == 9
    bench.pre_skew = 0.0
    assert bench._johnson_state(time) == 7


def test_skew_past_half_a_prescaler_cycle_fails():
    with pytest.raises(ValueError):
        skewed_harness(8.5)


# ---------------------------------------------------------------- bench figures
FLAGS = ["flag_a", "flag_b"]
QUIET = ["quiet_a", "quiet_b"]


def records(windows=(1, 2), flags=(0, 3), flagged=(1, 1)):
    return ([{"case": case, "passed": True, "windows": count, "flagged": raised}
             for case, count, raised in zip(FLAGS, windows, flagged)]
            + [{"case": case, "passed": True, "windows": 32, "flags": count} for case, count in zip(QUIET, flags)])


def test_figures_take_the_largest_and_the_sum():
    assert logic.monitor_figures(records((1, 2)), FLAGS, QUIET) == (2, 3, [])
    assert logic.monitor_figures(records((2, 1)), FLAGS, QUIET) == (2, 3, [])
    assert logic.monitor_figures(records(flags=(4, 0)), FLAGS, QUIET)[1] == 4


def test_unflagged_case_is_listed():
    assert logic.monitor_figures(records((4, 1), flagged=(0, 1)), FLAGS, QUIET) == (4, 3, ["flag_a"])


def test_missing_case_fails():
    with pytest.raises(logic.BenchError):
        logic.monitor_figures(records()[1:], FLAGS, QUIET)
    with pytest.raises(logic.BenchError):
        logic.monitor_figures(records()[:-1], FLAGS, QUIET)


@pytest.mark.parametrize("case, key, value", [("flag_a", "windows", None), ("flag_a", "windows", 0),
                                              ("flag_b", "windows", "2"), ("flag_b", "flagged", True),
                                              ("quiet_a", "flags", -1), ("quiet_b", "flags", 1.0),
                                              ("quiet_b", "flags", 40)])
def test_garbled_figure_fails(case, key, value):
    results = records()
    for record in results:
        if record["case"] == case:
            if value is None:
                del record[key]
            else:
                record[key] = value
    with pytest.raises(logic.BenchError):
        logic.monitor_figures(results, FLAGS, QUIET)


def test_no_lock_result_fails():
    results = records()
    results[2] = {"case": "quiet_a", "passed": False, "reason": "no lock"}
    with pytest.raises(logic.BenchError):
        logic.monitor_figures(results, FLAGS, QUIET)
