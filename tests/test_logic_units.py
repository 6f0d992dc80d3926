# ----------------------------------------------------------------------------
# test_logic_units.py  counting, band search and FLL against known answers
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "cocotb"

# DCO fine steps of the landing's dco bench at tt, ss and ff (ppm a code)
LANDING_GAINS = (176.1, 111.4, 263.5)


def build(folder, top, *files):
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, str(BENCHES / f"{top}.sv"),
                    *(str(RTL / name) for name in files)], check=True, capture_output=True, text=True)
    return image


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
    return build(tmp_path_factory.mktemp("fll"), "tb_fll", "fll.sv", "band_search.sv", "divider.sv")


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
    assert abs(run["final_error_ppm"]) < 400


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
    assert abs(run["final_error_ppm"]) < 400
