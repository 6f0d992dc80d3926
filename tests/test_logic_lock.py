# ----------------------------------------------------------------------------
# test_logic_lock.py  lock detector on made-up decision streams
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

import lock_stream  # noqa: E402

LOCKED = 4096


def alternating(count):
    return np.arange(count, dtype=np.int8) % 2


def stream_with_run(length, value=1):
    """A run of exactly length decisions, with the opposite decision on both sides."""
    before = (np.arange(LOCKED, dtype=np.int8) + value) % 2
    after = (np.arange(LOCKED, dtype=np.int8) + 1 - value) % 2
    return np.concatenate([before, np.full(length, value, np.int8), after])


def run_stream(tmp_path, stream):
    path = tmp_path / "recorded.txt"
    path.write_text("".join(f"{value}\n" for value in stream))
    return lock_stream.run(tmp_path / "run", path, cycles=stream.size)


@pytest.fixture
def no_resampling(monkeypatch):
    monkeypatch.setattr(lock_stream, "resample", lambda recorded, cycles, *rest, **named: recorded[:cycles])


def test_balanced_stream_locks_after_512_cycles(no_resampling, tmp_path):
    figures = run_stream(tmp_path, alternating(3 * LOCKED))
    assert figures["lock_cycle"] == 512
    assert figures["losses"] == 0


@pytest.mark.parametrize("length, losses", [(1023, 0), (1024, 1), (3000, 1)])
def test_run_of_1024_equal_decisions_loses_lock(no_resampling, tmp_path, length, losses):
    assert run_stream(tmp_path, stream_with_run(length))["losses"] == losses


@pytest.mark.parametrize("length, losses", [(1023, 0), (1024, 1)])
def test_late_run_counts_too(no_resampling, tmp_path, length, losses):
    assert run_stream(tmp_path, stream_with_run(length, value=0))["losses"] == losses


def test_unbalanced_stream_never_locks(no_resampling, tmp_path):
    stream = (np.arange(3 * LOCKED) % 3 == 0).astype(np.int8)
    figures = run_stream(tmp_path, stream)
    assert figures["lock_cycle"] == -1


# ---------------------------------------------------------------- stream handling
def test_longest_run_known_answer():
    assert lock_stream.longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert lock_stream.longest_run([1, 1, 0, 0, 0, 0]) == 4


@pytest.mark.parametrize("text", ["", "0\n1\n2\n" * 3000, "0\nx\n" * 5000, "1\n" * 100])
def test_bad_records_fail(tmp_path, text):
    path = tmp_path / "recorded.txt"
    path.write_text(text)
    with pytest.raises(lock_stream.StreamError):
        lock_stream.read_decisions(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(lock_stream.StreamError):
        lock_stream.read_decisions(tmp_path / "absent.txt")


def test_resample_draws_whole_blocks():
    block = lock_stream.BLOCK
    recorded = np.arange(10 * block)
    drawn = lock_stream.resample(recorded, cycles=5 * block + 7)
    assert drawn.size == 5 * block + 7
    for start in range(0, drawn.size - block, block):
        assert np.all(np.diff(drawn[start:start + block]) == 1)
