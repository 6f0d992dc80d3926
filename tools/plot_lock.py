#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py  lock transient of the loop bench's settling run
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boxtick import measure  # noqa: E402

GEARS = {1: "ACQ", 2: "MID", 3: "TRACK"}


def settling_folder(run):
    """The settling run's folder, from a loop run folder or from a signoff --out folder that holds one."""
    run = Path(run)
    if (run / "settle").is_dir():
        return run / "settle"
    found = sorted(run.glob("spec/loop/*/settle"))
    if len(found) != 1:
        raise SystemExit(f"{run} holds {len(found)} settling runs, not one")
    return found[0]


def main(run, output):
    settle = settling_folder(run)
    differences = np.loadtxt(settle / "differences.txt", ndmin=2)
    if differences.shape[1] < 2 or differences.shape[0] < 2:
        raise SystemExit(f"{settle / 'differences.txt'} holds no cycles")
    log = measure.read_settle_log(settle / "settle_log.txt")
    corner = settle.parent.name

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    cycles = np.arange(differences.shape[0])
    top.plot(cycles, differences[:, 1] * 1e12, ".-", lw=0.8, ms=3)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("fb_d - ref_d (ps)")

    # each log line is the divider cycle that ends at the reference edge after it
    ld_cycle = np.searchsorted(differences[:, 0], log["div_s"])
    bottom.step(ld_cycle, log["word15"], where="post", lw=0.8)
    bottom.set_ylabel("fine word")
    bottom.set_xlabel("reference cycle")
    for gear in np.unique(log["gear"]):
        entered = ld_cycle[np.argmax(log["gear"] == gear)]
        for axis in (top, bottom):
            axis.axvline(entered, color="grey", lw=0.5, ls=":")
        top.annotate(GEARS.get(int(gear), str(gear)), (entered, 1.0), xycoords=("data", "axes fraction"),
                     fontsize=7, va="bottom")
    top.set_title(f"Settling run at {corner}: cancellation path on transistors, DCO and mmd fitted", fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:3])
