# ----------------------------------------------------------------------------
# test_logic_units.py  counting, band search and FLL against known answers
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

from boxtick import model as m
from boxtick import model_logic as logic

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "cocotb"

# DCO fine steps of the landing's dco bench at tt, ss and ff (ppm a code)
LANDING_GAINS = (176.1, 111.4, 263.5)
BENCH_CHANNEL = (16, 19661)
MIDDLE        = 1 << 14


def build(folder, top, *files):
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, str(BENCHES / f"{top}.sv"),
                    *(str(RTL / name) for name in files)], check=True, capture_output=True, text=True)
    return image


def exit_limit_ppm(nint, nfrac):
    """One count of the FLL's last window, and 100 ppm for the gain's error over its correction."""
    return 1e6 / (logic.CORRECTION_COUNTS[-1] * (nint + nfrac / m.FRACTION)) + 100


def events(run, name):
    """The values the bench printed as name_0, name_1 and so on, in order."""
    values = []
    while f"{name}_{len(values)}" in run:
        values.append(int(run[f"{name}_{len(values)}"]))
    return values


def simulate(image, *options):
    result = subprocess.run(["vvp", "-n", str(image), *options], capture_output=True, text=True, check=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(number)
    if not figures:
        raise AssertionError(f"no figures:\n{result.stdout}{result.stderr}")
    return figures


@pytest.fixture(scope="module")
def fll_bench(tmp_path_factory):
    return build(tmp_path_factory.mktemp("fll"), "tb_fll", "fll.sv", "band_search.sv", "count_window.sv")


@pytest.fixture(scope="module")
def fll_match_bench(tmp_path_factory):
    # the reference FLL's K_P divider lives beside the testbench, because the design no longer uses it
    return build(tmp_path_factory.mktemp("fll_match"), "tb_fll_match", "fll.sv", "count_window.sv",
                 BENCHES / "fll_parallel_divider.sv")


@pytest.fixture(scope="module")
def wrap_bench(tmp_path_factory):
    return build(tmp_path_factory.mktemp("wrap"), "tb_wrap_counter", "wrap_counter.sv", "sync_2ff.sv")


# ---------------------------------------------------------------- coherent count (S3)
@pytest.mark.parametrize("dco_half", [833, 617, 556])
def test_count_coherent_with_late_wraps(wrap_bench, dco_half):
    run = simulate(wrap_bench, f"+dco_half={dco_half}")
    assert run["bad_steps"] == 0
    assert run["bad_steps_single_copy"] > 0, "the bench no longer shows the hazard it guards against"
    assert run["mean_step"] == pytest.approx(run["expected_step"], abs=0.01)


# ---------------------------------------------------------------- band search and FLL
@pytest.mark.parametrize("gain", LANDING_GAINS)
def test_fll_measures_gain_and_centres(fll_bench, gain):
    run = simulate(fll_bench, f"+gain_ppm={gain}")
    assert run["band_hz"] >= run["target_hz"] > run["next_band_hz"]
    assert run["gain_read_ppm"] == pytest.approx(gain, rel=0.046)
    assert run["kp16"] == pytest.approx(30 * 512 / run["gain_read_ppm"], abs=1)
    assert abs(run["final_error_ppm"]) < exit_limit_ppm(*BENCH_CHANNEL)


@pytest.mark.parametrize("gain, clamp", [(60.0, 100.0), (400.0, 280.0)])
def test_fll_clamps_gain(fll_bench, gain, clamp):
    run = simulate(fll_bench, f"+gain_ppm={gain}")
    assert run["gain_read_ppm"] == pytest.approx(clamp, rel=0.01)
    assert run["kp16"] == pytest.approx(30 * 512 / clamp, abs=1)
    assert abs(run["final_error_ppm"]) < 1000


def test_fll_kp_follows_beta(fll_bench):
    single = simulate(fll_bench, "+beta=30")
    double = simulate(fll_bench, "+beta=60")
    assert double["kp16"] == pytest.approx(2 * single["kp16"], abs=1)


@pytest.mark.parametrize("nint, nfrac", [(12, 0), (18, 0), (15, 64)])
def test_band_search_over_channels(fll_bench, nint, nfrac):
    run = simulate(fll_bench, f"+nint={nint}", f"+nfrac={nfrac}")
    assert run["band_hz"] >= run["target_hz"] > run["next_band_hz"]
    assert abs(run["final_error_ppm"]) < exit_limit_ppm(nint, nfrac)


# ---------------------------------------------------------------- logic against the model
def test_band_search_and_fll_keep_the_model_schedule(fll_bench):
    run = simulate(fll_bench)
    for block, schedule in (("band", logic.band_schedule), ("fll", logic.fll_schedule)):
        steps, done = schedule()
        assert events(run, f"{block}_code_edge") == [code for code, _, _ in steps]
        assert events(run, f"{block}_sample_edge") == [sample for _, sample, _ in steps]
        assert events(run, f"{block}_end_edge") == [sample + window for _, sample, window in steps]
        assert run[f"{block}_done_edge"] == done


@pytest.mark.parametrize("gain, nint, nfrac", [(176.1, 16, 19661), (111.4, 12, 0), (263.5, 18, 0),
                                               (60.0, 15, 64), (400.0, 16, 19661)])
def test_fll_words_replay_in_the_model(fll_bench, gain, nint, nfrac):
    run = simulate(fll_bench, f"+gain_ppm={gain}", f"+nint={nint}", f"+nfrac={nfrac}")
    n_fix = (nint << m.FRACTION_BITS) + nfrac
    counts, words = events(run, "fll_count"), events(run, "fll_word")
    steps, _ = logic.fll_schedule()
    assert len(counts) == len(words) == len(steps)

    step = m.GAIN_STEP << m.DITHER_BITS
    assert words[:2] == [MIDDLE + step, MIDDLE - step]
    gain256 = logic.fll_gain(counts[0], counts[1], n_fix)
    assert run["gain_256"] == gain256
    assert run["kp16"] == logic.fll_kp(30, gain256, n_fix)

    word = logic.fll_correct(MIDDLE, counts[0] + counts[1], n_fix, gain256, 2 * m.GAIN_COUNT)
    assert words[2] == word
    for index in range(2, len(steps)):
        word = logic.fll_correct(word, counts[index], n_fix, gain256, steps[index][2])
        assert (words + [run["word"]])[index + 1] == word


# ---------------------------------------------------------------- FLL against its parallel-arithmetic version
@pytest.mark.parametrize("seed", [1, 2])
def test_fll_matches_parallel_version(fll_match_bench, seed):
    run = simulate(fll_match_bench, f"+seed={seed}", "+runs=600")
    assert run["mismatches"] == 0
    assert run["dones"] > 300 and run["kp_changes"] > 300
    for case in ("kp_saturated", "gains_low", "gains_high", "gains_between", "clears_at_apply",
                 "restarts_in_kp", "beta_writes_in_kp"):
        assert run[case] > 0, f"no {case} in the run"
