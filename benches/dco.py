#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dco.py  DCO range, band overlap and fine DAC testbench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boxtick import dco, dco_noise, measure, spice  # noqa: E402

TARGET       = 795.0e6   # loop preset at tt, used at every corner to pick the band
NOISE_AT     = 800.0e6   # carrier of the phase-noise estimate
HALF_SPAN    = 64        # fine codes either side of mid code for the step
SLOT         = 20e-9     # the logic's 50 MHz clock
SETTLE_CODES = (480, 544, 480, 544)   # 64 lsb steps across the carry from unit 7 to unit 8

# ---------------------------------------------------------------- band sweep
# Range and overlap hold margins of several percent, so the sweep takes 16 steps a cycle at the
# top of the envelope and windows of dco.PERIODS cycles. At tt, against 50 steps a cycle and
# 4-cycle windows, this reads the top code 0.6 % low and the codes 0.2 % low on average, because
# the trapezoidal rule's lag grows with the square of the step, and 0.11 % rms apart from that.
# Overlap and fine range then read 0.4 and 0.3 points low. The deck keeps one step, so the slower
# bands get more steps a cycle.
SWEEP_STEPS  = 16
PROBE_STEPS  = 10        # about 15 a cycle at the top code, well inside the envelope's 6 %


def sweep_codes():
    """Every band at fine 0 and at fine max, in an order with one fine change."""
    return ([(band, 0) for band in range(dco.BANDS)]
            + [(band, dco.FINE_MAX) for band in reversed(range(dco.BANDS))])


def settling_deck(where, band, step):
    """Fine code stepped every SLOT through kit buffers with the band held, ring from its kicked start."""
    stop = dco.START + len(SETTLE_CODES) * SLOT
    text = (["* dco fine settling"] + dco.bench_lines(where, fast=False)
            + ["", spice.kit_cells(["sky130_fd_sc_hd__buf_2"]), "*---- band, 1 kohm from the logic"])
    for bit in range(6):
        text += [f"Vb{bit}  sb{bit}  0  {{vdd*{(band >> bit) & 1}}}", f"Rb{bit}  sb{bit}  b{bit}  1k",
                 f"Cb{bit}  b{bit}  0  {dco.CODE_LOAD}"]
    text += ["", "*---- fine, through the logic's output cells"]
    for bit in range(10):
        points = [f"0 {{vdd*{(SETTLE_CODES[0] >> bit) & 1}}}"]
        for index in range(1, len(SETTLE_CODES)):
            begin = dco.START + index * SLOT
            points += [f"{begin:.6e} {{vdd*{(SETTLE_CODES[index - 1] >> bit) & 1}}}",
                       f"{begin + dco.CODE_EDGE:.6e} {{vdd*{(SETTLE_CODES[index] >> bit) & 1}}}"]
        text += [f"Vf{bit}  sf{bit}  0  pwl(" + " ".join(points) + ")",
                 f"Xf{bit}  sf{bit} 0 0 vdd vdd f{bit} sky130_fd_sc_hd__buf_2",
                 f"Cf{bit}  f{bit}  0  {dco.CODE_LOAD}"]
    text += ["", ".ic v(xdco.n1)=0", ".option method=trap", spice.TRAN_OPTIONS,
             f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             ".control", "set wr_singlescale", "run", "wrdata out.txt v(out)", ".endc", ".end"]
    return "\n".join(text) + "\n"


def main():
    where = spice.corner()
    folder = where["folder"]

    # every band at both ends of the fine range
    codes = sweep_codes()
    bounds = dco.envelope(dco.probe(where, folder, "bands", PROBE_STEPS))
    found, _, _ = dco.frequencies(where, codes, folder, "bands", bounds, steps=SWEEP_STEPS)
    low = np.array([found[codes.index((band, 0))] for band in range(dco.BANDS)])
    high = np.array([found[codes.index((band, dco.FINE_MAX))] for band in range(dco.BANDS)])
    bands = dco.band_figures(low, high)

    # fine step near mid code in the band that holds the loop's preset
    band = dco.choose_band(TARGET, low, high)
    mid = (dco.FINE_MAX + 1) // 2
    near, currents, _ = dco.frequencies(where, [(band, mid - HALF_SPAN), (band, mid + HALF_SPAN)], folder,
                                        "step", bounds, dco.FINE_PERIODS, dco.FINE_SETTLE)
    fine_step = dco.fine_step_ppm(near[0], near[1], 2 * HALF_SPAN)

    # fine code changes at 50 MHz through the logic's buffers
    step = 1 / (dco.STEPS * bounds[band][1])
    spice.run(settling_deck(where, band, step), folder / "settling", "settling")
    waves = spice.read_wrdata(folder / "settling" / "out.txt", ["v(out)"])
    edges = measure.crossings(waves["time"], waves["v(out)"], where["vdd"] / 2)
    settling = measure.step_settling(edges, dco.START + SLOT * np.arange(len(SETTLE_CODES)), SLOT)

    # phase noise near 800 MHz, an estimate from simulated sensitivities and device noise
    noise_band = dco.choose_band(NOISE_AT, low, high)
    noise_fine = int(round(dco.fine_code(NOISE_AT, low[noise_band], high[noise_band])))
    noise = dco_noise.estimate(where, noise_band, noise_fine, folder / "noise", bounds[noise_band])

    figures = {
        "fmin_mhz":           bands["fmin_mhz"],
        "fmax_mhz":           bands["fmax_mhz"],
        "overlap_pct":        bands["overlap_pct"],
        "fine_step_ppm":      fine_step,
        "fine_range_pct":     bands["fine_range_pct"],
        "band_step_max_pct":  bands["band_step_max_pct"],
        "band_step_min_pct":  bands["band_step_min_pct"],
        "preset_band":        band,
        "fine_settle_ns":     max(settle for settle, _ in settling) * 1e9,
        "fine_overshoot_pct": max(overshoot for _, overshoot in settling) * 100,
        "dco_current_ua":     currents[0]["idd_dco"] * 1e6,
        "bias_current_ua":    currents[0]["idd_bias"] * 1e6,
    }
    figures["noise_carrier_mhz"] = noise["carrier_hz"] / 1e6
    offsets = np.array(noise["offsets_hz"])
    for label, offset in (("100k", 1e5), ("1m", 1e6), ("10m", 1e7)):
        index = int(np.argmin(abs(np.log(offsets / offset))))
        if abs(offsets[index] / offset - 1) > 1e-3:
            raise measure.MeasureError(f"the noise estimate has no point at {offset:.0e} Hz")
        figures[f"l_{label}_dbc"] = noise["total"][index]
        for source, levels in sorted(noise["sources"].items()):
            figures[f"l_{label}_{source}_dbc"] = levels[index]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dco: {error}", file=sys.stderr)
        sys.exit(1)
