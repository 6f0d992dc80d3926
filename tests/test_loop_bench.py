# ----------------------------------------------------------------------------
# test_loop_bench.py  loop bench start-up, run length and model hand-off
# ----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop.py"


def bench_module():
    spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(tmp_path, *arguments, blocked=None):
    """The bench as a command, with the signoff environment left out and a package made missing."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if blocked:
        shadow = tmp_path / "shadow"
        shadow.mkdir()
        (shadow / f"{blocked}.py").write_text(
            f"raise ModuleNotFoundError(\"No module named '{blocked}'\", name={blocked!r})\n")
        env["PYTHONPATH"] = str(shadow) + os.pathsep + env.get("PYTHONPATH", "")
    started = time.monotonic()
    done = subprocess.run([sys.executable, str(BENCH), *arguments], cwd=tmp_path, env=env, capture_output=True,
                          text=True)
    return done, time.monotonic() - started


# ---------------------------------------------------------------- start-up
@pytest.mark.parametrize("package", ["scipy", "numpy"])
def test_a_missing_package_stops_the_bench_before_anything_runs(tmp_path, package):
    done, seconds = run_bench(tmp_path, "loop", blocked=package)
    assert done.returncode == 1
    assert f"No module named '{package}'" in done.stderr
    assert "make install" in done.stderr
    assert "SIGNOFF" not in done.stderr, "the bench read its environment before its imports"
    assert seconds < 60
    assert not any(tmp_path.glob("**/*.sp"))


def test_the_bench_refuses_an_unknown_mode_and_a_missing_environment(tmp_path):
    done, _ = run_bench(tmp_path, "settle")
    assert done.returncode == 1 and "model or loop" in done.stderr
    done, _ = run_bench(tmp_path, "loop")
    assert done.returncode == 1 and "SIGNOFF_CORNER" in done.stderr


# ---------------------------------------------------------------- settling run
def test_the_settling_run_holds_a_window_after_the_slew_and_32_cycles_of_track():
    loop = bench_module()
    assert loop.SETTLE_SHIFT == loop.SLEW + loop.WINDOW
    assert loop.SETTLE_RUN >= 75
    assert loop.SETTLE_RUN - loop.SETTLE_SHIFT - loop.PENDING >= loop.WINDOW + 1
    assert loop.WINDOW == 32


# ---------------------------------------------------------------- model hand-off
def test_garbled_fits_stop_the_step_response_with_a_bench_error():
    loop = bench_module()
    with pytest.raises(loop.BenchError, match="model step response"):
        loop.step_model({"corner": "tt"}, 40e-12, 10, "mid4", 190)
