#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py  lock transient of the transistor loop
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boxtick import measure, spice  # noqa: E402


def main(run, output):
    run = Path(run)
    table = np.loadtxt(run / "differences.txt", ndmin=2)
    waves = spice.read_raw(run / "loop.raw")
    vdd = float(np.max(waves["v(clk_out)"]))
    edges = measure.crossings(waves["time"], waves["v(xtop.dco_out)"], vdd / 2)
    reference = table[:, 0]
    frequency = [measure.mean_frequency(measure.edges_within(edges, start, stop)) / 1e6
                 for start, stop in zip(reference[:-1], reference[1:])]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    cycles = np.arange(reference.size)
    top.plot(cycles, table[:, 1] * 1e12, ".-", lw=0.8)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("fb_d - ref_d (ps)")
    bottom.plot(cycles[:-1], frequency, ".-", lw=0.8)
    bottom.set_ylabel("DCO (MHz)")
    bottom.set_xlabel("reference cycle")
    top.set_title("Transistor loop at tt, preset 40 ps off lock (schematic)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
