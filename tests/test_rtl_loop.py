# ----------------------------------------------------------------------------
# test_rtl_loop.py  loop logic closed around behavioural blocks
# ----------------------------------------------------------------------------
import statistics
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "rtl" / "tb_loop_behavioural.sv"
RTL = sorted((ROOT / "rtl").glob("*.sv"))

SEEDS = range(1, 101)
LINE_STEP_PS = 0.5


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("loop") / "tb_loop_behavioural.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_loop_behavioural",
                    str(BENCH), *map(str, RTL)], check=True, capture_output=True, text=True)
    return image


def simulate(image, *options):
    result = subprocess.run(["vvp", "-n", str(image), *options], capture_output=True, text=True,
                            check=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(number)
    if "rms_ps" not in figures:
        raise AssertionError(f"no figures from the loop bench:\n{result.stdout}{result.stderr}")
    return figures


# ---------------------------------------------------------------- lock from 40 ps off
def test_lock_from_offset(bench):
    runs = [simulate(bench, f"+seed={seed}") for seed in SEEDS]
    for seed, run in zip(SEEDS, runs):
        assert 0 <= run["mid_cycle"] < run["track_cycle"] < 100, f"seed {seed} missed TRACK"
        assert run["shifts"] == 2 and run["shift_step_max_kp"] <= 12.0, f"seed {seed} shift"
        assert abs(run["freq_error_ppm"]) < 100.0, f"seed {seed}: {run['freq_error_ppm']} ppm"
        assert run["rms_ps"] < 50.0, f"seed {seed}: {run['rms_ps']} ps rms"

    # TRACK can start a K_P or two off after 16-cycle windows, so a few seeds wander further
    rms = sorted(run["rms_ps"] for run in runs)
    error = [abs(run["freq_error_ppm"]) for run in runs]
    close = sum(r <= 15.0 and e <= 50.0 for r, e in zip([run["rms_ps"] for run in runs], error))
    assert statistics.median(rms) <= 10.0
    assert rms[int(0.95 * len(rms))] < 30.0
    assert statistics.median(error) <= 25.0
    assert close >= 0.85 * len(runs), f"only {close} of {len(runs)} within 15 ps and 50 ppm"


def test_frozen_lines_miss(bench):
    runs = [simulate(bench, f"+seed={seed}", "+lines_off") for seed in SEEDS[:20]]
    rms = [run["rms_ps"] for run in runs]
    assert min(rms) > 200.0, f"frozen lines still reach {min(rms)} ps rms"
    assert statistics.median(rms) > 300.0


# ---------------------------------------------------------------- line calibration
@pytest.mark.parametrize("line, error, direction", [
    ("f", 0.03, -1),
    ("f", -0.03, 1),
    ("r", 0.03, -1),
    ("r", -0.03, 1),
])
def test_lms_trims_line(bench, line, error, direction):
    run = simulate(bench, "+seed=1", "+cycles=20000", "+window=1024", f"+tau_{line}_error={error}")
    start, end = run[f"trim_{line}_start"], run[f"trim_{line}_end"]
    assert (end - start) * direction >= 3, f"trim_{line} went from {start} to {end}"
    assert abs(run[f"tau_{line}_residual_end_ps"]) < LINE_STEP_PS
    assert run["cal_fail"] == 0


def test_lms_rests_when_trimmed(bench):
    run = simulate(bench, "+seed=1", "+cycles=20000", "+window=1024")
    assert run["trim_f_end"] == run["trim_f_start"]
    assert run["trim_r_end"] == run["trim_r_start"]
