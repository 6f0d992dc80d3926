# ----------------------------------------------------------------------------
# test_run_times.py  bench minutes read from a sign-off folder
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import run_times  # noqa: E402


def make_run(folder, bench, run, seconds):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "command.log.cmd").write_text("python3 x\n")
    (path / "command.log").write_text("a = 1\n")
    os.utime(path / "command.log.cmd", (1000, 1000))
    os.utime(path / "command.log", (1000 + seconds, 1000 + seconds))
    return path


def test_minutes_from_command_files(tmp_path):
    make_run(tmp_path, "loop", "tt", 1800)
    make_run(tmp_path, "dco", "ss", 90)
    found = {(bench, run): minutes for bench, run, minutes in run_times.runs(tmp_path)}
    assert found == {("dco", "ss"): pytest.approx(1.5), ("loop", "tt"): pytest.approx(30.0)}


def test_unfinished_run_fails(tmp_path):
    path = make_run(tmp_path, "dline", "tt", 60)
    (path / "command.log").unlink()
    with pytest.raises(SystemExit):
        run_times.runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_times.runs(tmp_path)
