# ----------------------------------------------------------------------------
# lock_stream.py  locked decisions resampled through the RTL lock detector
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

CYCLES = 1_000_000
BLOCK  = 2048
SEED   = 1


class StreamError(RuntimeError):
    pass


def read_decisions(path):
    """Recorded decisions, one 0 or 1 a line; a missing, short or garbled record fails."""
    path = Path(path)
    if not path.is_file():
        raise StreamError(f"no recorded decisions at {path}")
    try:
        values = [int(line) for line in path.read_text().split()]
    except ValueError:
        raise StreamError(f"{path} holds a line that is not 0 or 1") from None
    if any(value not in (0, 1) for value in values):
        raise StreamError(f"{path} holds a value that is not 0 or 1")
    if len(values) < 4 * BLOCK:
        raise StreamError(f"{path} holds {len(values)} decisions, fewer than {4 * BLOCK}")
    return np.array(values, dtype=np.int8)


def resample(recorded, cycles=CYCLES, block=BLOCK, seed=SEED):
    """Blocks of the recorded stream, drawn with replacement. Joins can only lengthen runs."""
    rng = np.random.default_rng(seed)
    starts = rng.integers(0, recorded.size - block + 1, size=-(-cycles // block))
    return np.concatenate([recorded[start:start + block] for start in starts])[:cycles]


def longest_run(stream):
    stream = np.asarray(stream)
    changes = np.flatnonzero(np.diff(stream) != 0)
    edges = np.concatenate(([-1], changes, [stream.size - 1]))
    return int(np.max(np.diff(edges)))


def run(folder, recorded_path, cycles=CYCLES):
    """Figures of the lock detector over the resampled stream; raises StreamError when a run fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    recorded = read_decisions(recorded_path)
    stream = resample(recorded, cycles)
    path = folder / "decisions.txt"
    path.write_text("\n".join(map(str, stream.tolist())) + "\n")
    image = folder / "tb_lock_stream.vvp"
    sources = [HERE / "tb_lock_stream.sv", ROOT / "rtl" / "decision_stats.sv", ROOT / "rtl" / "lock_detector.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_lock_stream", *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode:
        raise StreamError(f"iverilog failed:\n{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(image), f"+stream={path}"], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            figures[name.strip()] = int(number)
    expected = ("stream_cycles", "lock_cycle", "locked_cycles", "losses")
    if result.returncode or any(name not in figures for name in expected):
        raise StreamError(f"lock stream bench failed:\n{result.stdout}{result.stderr}")
    if figures["stream_cycles"] != stream.size:
        raise StreamError(f"the bench read {figures['stream_cycles']} of {stream.size} decisions")
    figures.update(recorded=int(recorded.size), recorded_longest_run=longest_run(recorded),
                   longest_run=longest_run(stream), early_share=float(np.mean(stream)))
    return figures


if __name__ == "__main__":
    print(run(sys.argv[1], sys.argv[2]))
