# ----------------------------------------------------------------------------
# test_logic_reset.py  the reset test and a copy with a flop left unreset
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def test_reset_clean(tmp_path):
    assert logic.reset_unknowns(tmp_path, sorted((ROOT / "rtl").glob("*.sv"))) == 0


def test_reset_catches_unreset_state(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    sequencer = copy / "sequencer.sv"
    text = sequencer.read_text()
    assert text.count("state_q      <= Off;") == 1
    sequencer.write_text(text.replace("state_q      <= Off;", ""))
    assert logic.reset_unknowns(tmp_path, sorted(copy.glob("*.sv"))) > 0


@pytest.mark.parametrize("returncode, text", [
    (0, ""),
    (0, "reset_unknowns = three\n"),
    (1, "reset_unknowns = 0\n"),
    (0, "reset_unknowns = 0\nreset_unknowns = 0\n"),
])
def test_reset_output_must_parse(returncode, text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(returncode, text)


def test_reset_output_known_answer():
    assert logic.parse_reset(0, "unknown after reset: band\nreset_unknowns = 1\n") == 1
