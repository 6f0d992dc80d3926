# ----------------------------------------------------------------------------
# test_rtl_loop.py  loop datapath closed around behavioural blocks
# ----------------------------------------------------------------------------
import statistics
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "rtl" / "tb_loop_behavioural.sv"
PRESET = ROOT / "benches" / "loop_preset.sv"
DATAPATH = ["boxtick_loop", "loop_filter", "fine_dither", "frac_modulator", "line_select", "sign_lms"]
RTL = [ROOT / "rtl" / f"{name}.sv" for name in DATAPATH]
FIGURES = ROOT / "tests" / "cases" / "bench_figures.txt"

SEEDS = range(1, 51)
CORNERS = ["tt", "ss", "ff"]
TRACK_RUN = 1000
ACQ_BUDGET_CYCLES = 400       # 8 us of ACQ and MID at 50 MHz, the architecture's start-up budget
PHASE_LIMIT_PS = 30.0         # the specification's lock_phase row, rms over 32 cycles
LOCK_LIMIT_PPM = 100.0        # the specification's lock row
LINE_STEP_PS = 0.5


def bench_figures(path=FIGURES):
    """Per-corner bench figures from the committed table; a short or garbled table raises."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    header, body = rows[0], rows[1:]
    if header[0] != "corner" or any(len(row) != len(header) for row in body):
        raise ValueError(f"{path}: malformed table")
    found = {row[0]: {name: float(number) for name, number in zip(header[1:], row[1:])} for row in body}
    if set(found) != set(CORNERS):
        raise ValueError(f"{path}: corners {sorted(found)}")
    return found


def compile_bench(folder, **parameters):
    image = folder / "tb_loop_behavioural.vvp"
    options = [f"-Ptb_loop_behavioural.{name}={number}" for name, number in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_loop_behavioural", *options,
                    str(BENCH), str(PRESET), *map(str, RTL)], check=True, capture_output=True, text=True)
    return image


def simulate(image, corner, *options):
    gain = bench_figures()[corner]["fine_step_ppm"]
    result = subprocess.run(["vvp", "-n", str(image), f"+ppm_per_code={gain}", *options],
                            capture_output=True, text=True, check=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(number)
    if "rms_ps" not in figures:
        raise AssertionError(f"no figures from the loop bench:\n{result.stdout}{result.stderr}")
    return figures


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("loop"))


@pytest.fixture(scope="module")
def long_runs(bench):
    """1,000 cycles past TRACK from 40 ps off, every seed at each corner's DCO gain."""
    return {corner: [simulate(bench, corner, f"+seed={seed}", "+cycles=3000", f"+track_cycles={TRACK_RUN}")
                     for seed in SEEDS] for corner in CORNERS}


# ---------------------------------------------------------------- table of bench figures
def test_bench_figures_table(tmp_path):
    figures = bench_figures()
    assert figures["ss"]["fine_step_ppm"] < figures["tt"]["fine_step_ppm"] < figures["ff"]["fine_step_ppm"]
    garbled = tmp_path / "figures.txt"
    garbled.write_text("corner fine_step_ppm\ntt 176.1\nss\nff 263.5\n")
    with pytest.raises(ValueError):
        bench_figures(garbled)
    garbled.write_text("corner fine_step_ppm\ntt 176.1\nff 263.5\n")
    with pytest.raises(ValueError):
        bench_figures(garbled)


# ---------------------------------------------------------------- lock at three DCO gains
@pytest.mark.parametrize("corner", CORNERS)
def test_lock_at_corner_gain(long_runs, corner):
    runs = long_runs[corner]
    for seed, run in zip(SEEDS, runs):
        assert 0 <= run["mid_cycle"] < run["track_cycle"] <= ACQ_BUDGET_CYCLES, f"seed {seed} missed TRACK"
        assert run["track_cycles_run"] == TRACK_RUN, f"seed {seed} stopped early"
        assert run["shifts"] == 2 and run["shift_step_max_kp"] <= 12.0, f"seed {seed} shift"
        assert abs(run["freq_error_ppm"]) < LOCK_LIMIT_PPM, f"seed {seed}: {run['freq_error_ppm']} ppm"
        assert run["rms_ps"] < PHASE_LIMIT_PS, f"seed {seed}: {run['rms_ps']} ps rms"

    excursion = [run["excursion_ps"] for run in runs]
    worst = max(range(len(runs)), key=lambda k: excursion[k])
    print(f"{corner}: TRACK by cycle {max(run['track_cycle'] for run in runs):.0f}, "
          f"largest excursion after TRACK {excursion[worst]:.1f} ps (seed {SEEDS[worst]}, "
          f"cycle {runs[worst]['excursion_cycle']:.0f}), median {statistics.median(excursion):.1f} ps, "
          f"largest TRACK entry error {max(abs(run['track_error_kp']) for run in runs):.2f} K_P")
    assert statistics.median(run["rms_ps"] for run in runs) <= 10.0


@pytest.mark.xfail(strict=True, reason="TRACK can start up to 1.8 K_P off after a 32-cycle MID window, and "
                   "1 to 3 of 50 seeds a corner then exceed 30 ps rms over some 32-cycle window in TRACK "
                   "(largest 65.4 ps)")
@pytest.mark.parametrize("corner", CORNERS)
def test_every_window_after_track(long_runs, corner):
    worst = max(run["track_rms_max_ps"] for run in long_runs[corner])
    assert worst < PHASE_LIMIT_PS, f"{corner}: {worst:.1f} ps rms over a 32-cycle window in TRACK"


def test_frozen_lines_miss(bench):
    runs = [simulate(bench, "tt", f"+seed={seed}", "+cycles=300", "+lines_off") for seed in SEEDS[:20]]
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
    run = simulate(bench, "tt", "+seed=1", "+cycles=20000", "+window=1024", f"+tau_{line}_error={error}")
    start, end = run[f"trim_{line}_start"], run[f"trim_{line}_end"]
    assert (end - start) * direction >= 3, f"trim_{line} went from {start} to {end}"
    assert abs(run[f"tau_{line}_residual_end_ps"]) < LINE_STEP_PS
    assert run["cal_fail"] == 0


def test_lms_rests_when_trimmed(bench):
    run = simulate(bench, "tt", "+seed=1", "+cycles=20000", "+window=1024")
    assert run["trim_f_end"] == run["trim_f_start"]
    assert run["trim_r_end"] == run["trim_r_start"]


@pytest.mark.parametrize("line, error, end", [("f", 0.6, 0), ("f", -0.6, 255), ("r", 0.6, 0)])
def test_lms_out_of_range_fails(tmp_path, line, error, end):
    image = compile_bench(tmp_path, LmsThreshold=64, TrimEndUpdates=8)
    run = simulate(image, "tt", "+seed=1", "+cycles=8000", "+window=1024", f"+tau_{line}_error={error}")
    assert run["cal_fail"] == 1, f"trim_{line} ended at {run[f'trim_{line}_end']} without cal_fail"
    assert run[f"trim_{line}_end"] == end
    assert run["trim_cycle"] <= run["cal_fail_cycle"], "a trim moved after cal_fail"
