# ----------------------------------------------------------------------------
# test_loop_measure.py  loop-run figures on known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from boxtick import measure
from boxtick.measure import MeasureError

PERIOD = 1 / 795e6


def divided(moduli, period=PERIOD, delay=0.3e-9):
    """DCO edges and the divider edges that a counter of the given moduli makes from them."""
    total = int(np.sum(moduli)) + 4
    clock = 1e-9 + period * np.arange(total)
    ends = np.concatenate(([0], np.cumsum(moduli)))
    return clock, clock[ends] + delay


# ---------------------------------------------------------------- count
def test_count_errors_none_when_every_cycle_counts_its_modulus():
    moduli = [15, 16, 15, 15, 16, 15]
    clock, divider = divided(moduli)
    assert measure.count_errors(clock, divider, moduli) == 0


def test_count_errors_catch_a_short_and_a_long_cycle():
    moduli = [15, 16, 15, 15, 16, 15]
    clock, divider = divided([15, 15, 15, 15, 17, 15])
    assert measure.count_errors(clock, divider, moduli) == 2


def test_count_errors_catch_a_doubled_count():
    clock, divider = divided([30, 30])
    assert measure.count_errors(clock, divider, [15, 15]) == 2


def test_count_errors_refuse_missing_and_garbled_input():
    clock, divider = divided([15, 15])
    with pytest.raises(MeasureError):
        measure.count_errors(clock, divider, [15])
    with pytest.raises(MeasureError):
        measure.count_errors(clock, [], [])
    with pytest.raises(MeasureError):
        measure.count_errors(clock, divider[::-1], [15, 15])
    with pytest.raises(MeasureError):
        measure.count_errors(clock, divider, [15, np.nan])


# ---------------------------------------------------------------- decisions
def test_decision_errors_none_for_a_correct_detector():
    differences = np.array([40, 30, 12, 3, -5, -12, 20]) * 1e-12
    decisions = [0, 0, 0, 0, 1, 1, 0]
    assert measure.decision_errors(differences, decisions, 1e-12) == 0


def test_decision_errors_catch_a_swapped_sign():
    differences = np.array([40, 30, 12, -5, -12]) * 1e-12
    decisions = [1, 1, 1, 0, 0]
    assert measure.decision_errors(differences, decisions, 1e-12) == 5


def test_decision_errors_leave_the_offset_band_unjudged():
    differences = np.array([-5.5, -3.9, -0.4, 3.9, 4.5]) * 1e-12
    # a 4 ps band judges only -5.5 and 4.5 ps
    assert measure.decision_errors(differences, [1, 0, 1, 1, 0], 4e-12) == 0
    assert measure.decision_errors(differences, [0, 1, 0, 0, 1], 4e-12) == 2
    assert measure.decision_errors(differences, [0, 1, 0, 0, 1], 0.0) == 3


def test_decision_errors_refuse_garbled_input():
    with pytest.raises(MeasureError):
        measure.decision_errors([1e-12, 2e-12], [0], 1e-12)
    with pytest.raises(MeasureError):
        measure.decision_errors([1e-12, 2e-12], [0, 2], 1e-12)
    with pytest.raises(MeasureError):
        measure.decision_errors([], [], 1e-12)
    with pytest.raises(MeasureError):
        measure.decision_errors([np.nan], [1], 1e-12)
    with pytest.raises(MeasureError):
        measure.decision_errors([1e-12], [1], -1e-12)


# ---------------------------------------------------------------- periods against codes
def test_period_errors_none_when_a_higher_code_shortens_the_period():
    codes = [500, 503, 503, 501, 500, 506]
    periods = PERIOD * (1 - 176e-6 * (np.array(codes) - 500))
    assert measure.period_errors(codes, periods, 0.02e-12) == 0


def test_period_errors_catch_a_swapped_gain():
    codes = [500, 503, 503, 501, 500, 506]
    periods = PERIOD * (1 + 176e-6 * (np.array(codes) - 500))
    assert measure.period_errors(codes, periods, 0.02e-12) == 4


def test_period_errors_ignore_moves_within_the_tolerance():
    codes = [500, 501, 502]
    periods = PERIOD + np.array([0.0, 0.01e-12, 0.02e-12])
    assert measure.period_errors(codes, periods, 0.05e-12) == 0
    assert measure.period_errors(codes, periods, 0.001e-12) == 2


def test_period_errors_refuse_garbled_input():
    with pytest.raises(MeasureError):
        measure.period_errors([500, 501], [PERIOD], 0.0)
    with pytest.raises(MeasureError):
        measure.period_errors([500, 501], [PERIOD, -PERIOD], 0.0)
    with pytest.raises(MeasureError):
        measure.period_errors([], [], 0.0)


def test_cycle_periods_read_each_window():
    edges = np.concatenate([np.arange(0, 20e-9, 1.25e-9), 20e-9 + np.arange(1, 17) * 1.0e-9])
    periods = measure.cycle_periods(edges, [0.0, 21e-9], [18.9e-9, 36.1e-9])
    assert periods == pytest.approx([1.25e-9, 1.0e-9])
    with pytest.raises(MeasureError):
        measure.cycle_periods(edges, [40e-9], [50e-9])


# ---------------------------------------------------------------- lock figures
def test_lock_ppm_of_cycles_on_and_off_frequency():
    target = 795e6
    moduli = np.array([15, 16] * 16)
    assert measure.lock_ppm(moduli, np.full(32, 1 / target), target) == pytest.approx(0.0, abs=1e-6)
    slow = np.full(32, 1 / target * (1 + 100e-6))
    assert measure.lock_ppm(moduli, slow, target) == pytest.approx(-100.0, rel=1e-3)
    fast = np.full(32, 1 / target * (1 - 50e-6))
    assert measure.lock_ppm(moduli, fast, target) == pytest.approx(50.0, rel=1e-3)


def test_lock_ppm_weights_each_period_by_its_cycle():
    target = 1e9
    periods = np.array([1e-9 * (1 + 200e-6), 1e-9])
    # 12 periods 200 ppm slow and 19 on frequency: the mean is slow by 12/31 of 200 ppm
    assert measure.lock_ppm([12, 19], periods, target) == pytest.approx(-200 * 12 / 31, rel=2e-3)
    assert measure.lock_ppm([19, 12], periods, target) == pytest.approx(-200 * 19 / 31, rel=2e-3)


def test_lock_ppm_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.lock_ppm([15, 16], [1e-9], 795e6)
    with pytest.raises(MeasureError):
        measure.lock_ppm([15], [0.0], 795e6)
    with pytest.raises(MeasureError):
        measure.lock_ppm([], [], 795e6)


def test_agreement_of_a_known_difference():
    model = 40e-12 * 0.5 ** np.arange(10)
    assert measure.agreement_pct(model, model, 40e-12) == pytest.approx(0.0)
    shifted = model + 4e-12
    assert measure.agreement_pct(shifted, model, 40e-12) == pytest.approx(10.0)
    assert measure.agreement_pct(shifted, model, -40e-12) == pytest.approx(10.0)


def test_agreement_catches_a_doubled_and_a_swapped_response():
    model = 40e-12 * 0.5 ** np.arange(10)
    size = 100 * np.sqrt(np.mean(model ** 2)) / 40e-12
    assert measure.agreement_pct(2 * model, model, 40e-12) == pytest.approx(size)
    assert measure.agreement_pct(-model, model, 40e-12) == pytest.approx(2 * size)
    assert size > 20


def test_agreement_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.agreement_pct([1e-12, 2e-12], [1e-12], 40e-12)
    with pytest.raises(MeasureError):
        measure.agreement_pct([1e-12], [1e-12], 0.0)
    with pytest.raises(MeasureError):
        measure.agreement_pct([np.nan], [1e-12], 40e-12)


def test_preset_miss_within_and_beyond_tolerance():
    assert measure.preset_miss(41.5e-12, 40e-12, 3e-12) == pytest.approx(1.5e-12)
    assert measure.preset_miss(38.0e-12, 40e-12, 3e-12) == pytest.approx(-2.0e-12)
    with pytest.raises(MeasureError):
        measure.preset_miss(80e-12, 40e-12, 3e-12)
    with pytest.raises(MeasureError):
        measure.preset_miss(-40e-12, 40e-12, 3e-12)
    with pytest.raises(MeasureError):
        measure.preset_miss(np.nan, 40e-12, 3e-12)


def test_levels_at_read_a_decision_trace():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.0, 1.8, 1.8])
    assert list(measure.levels_at(time, value, [0.5e-9, 2.5e-9], 0.9)) == [0, 1]
    with pytest.raises(MeasureError):
        measure.levels_at(time, value, [4e-9], 0.9)


# ---------------------------------------------------------------- settling log
def test_read_settle_log(tmp_path):
    path = tmp_path / "settle_log.txt"
    path.write_text("20000000 15 512 16400 2 1 1257862.5\n40000000 16 513 16410 2 0 1257800\n")
    log = measure.read_settle_log(path)
    assert log["div_s"] == pytest.approx([20e-9, 40e-9])
    assert list(log["modulus"]) == [15, 16]
    assert list(log["gear"]) == [2, 2]
    assert log["period_s"][0] == pytest.approx(1.2578625e-9)


def test_read_settle_log_refuses_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_settle_log(tmp_path / "missing.txt")
    path = tmp_path / "short.txt"
    path.write_text("20000000 15 512 16400 2 1\n")
    with pytest.raises(MeasureError):
        measure.read_settle_log(path)
    path.write_text("20000000 15 512 16400 2 x 1257862\n")
    with pytest.raises(MeasureError):
        measure.read_settle_log(path)
    path.write_text("20000000 15.5 512 16400 2 1 1257862\n")
    with pytest.raises(MeasureError):
        measure.read_settle_log(path)
    path.write_text("40000000 15 512 16400 2 1 1257862\n20000000 15 512 16400 2 1 1257862\n")
    with pytest.raises(MeasureError):
        measure.read_settle_log(path)
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_settle_log(path)


def test_bus_values_read_msb_first():
    time = np.array([0.0, 1e-9, 2e-9])
    high = np.full(3, 1.8)
    low = np.zeros(3)
    rising = np.array([0.0, 0.0, 1.8])
    assert list(measure.bus_values(time, [high, low, rising], [0.5e-9, 1.9e-9], 0.9)) == [4, 5]
    assert list(measure.bus_values(time, [rising, low, high], [0.5e-9, 1.9e-9], 0.9)) == [1, 5]
    with pytest.raises(MeasureError):
        measure.bus_values(time, [], [0.5e-9], 0.9)
    with pytest.raises(MeasureError):
        measure.bus_values(time, [high[:2]], [0.5e-9], 0.9)


# ---------------------------------------------------------------- run cost
def loop_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "loop.py"
    spec = importlib.util.spec_from_file_location("loop_bench_cost", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cost_figures_of_a_known_run():
    bench = loop_bench()
    cost = {"cpu_s": 1541.1, "accepted": 52309, "rejected": 17275, "iterations": 264275}
    figures = bench.cost_figures("settle_run", cost, 1.776e-6)
    assert figures["settle_run_cpu_minutes"] == pytest.approx(25.685)
    assert figures["settle_run_cpu_s_per_ns"] == pytest.approx(0.86774, rel=1e-4)
    assert figures["settle_run_iterations_per_ns"] == pytest.approx(148.80, rel=1e-4)
    with pytest.raises(KeyError):
        bench.cost_figures("settle_run", {"cpu_s": 1541.1}, 1.776e-6)


def test_every_loop_deck_reports_its_cost_and_uses_klu():
    bench = loop_bench()
    lines = bench.control("run", ["v(ref_d)"], "25p", 2.6e-7)
    assert lines.index("run") < lines.index("rusage all") < lines.index("write run.raw v(ref_d)")
    assert bench.DECK_OPTIONS.split()[-1] == "klu"
