# ----------------------------------------------------------------------------
# dline.py  delay-line bench: trims, span, residual and mux spread
# ----------------------------------------------------------------------------
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boxtick import dline, spice  # noqa: E402

FB_ELEMENTS = 22
CHANNELS_MHZ = (600, 900)


def main():
    started = time.monotonic()
    where = spice.corner()
    folder = Path(where["folder"])
    sample = bool(where["seed"])
    print(f"dline bench at {where['name']}{' sample ' + where['seed'] if sample else ''}", flush=True)

    # calibration to the rest point, lowest and highest channel
    # The one run through the multiplexers takes the div width and ld time of 900 MHz, where the
    # lines have the least time to empty. A mismatch sample calibrates for 600 MHz alone and starts
    # its search from the corner's typical trim curve instead of the range ends.
    # A run that leaves one line at a probed code spends that line on the coarse-step ends that the
    # fine-range figures need.
    samples, paths, results, figures = {"ref": {}, "fb": {}}, {}, {}, {}
    chosen = {"ref": [], "fb": []}

    def spare(line, code):
        ends = sorted(dline.coarse_codes(code))
        return ends + sorted(set().union(*(dline.coarse_codes(old) for old in chosen[line])) - set(ends))

    with dline.Session(where, folder / "probes") as session:
        for mhz in CHANNELS_MHZ[:1] if sample else CHANNELS_MHZ:
            period = 1 / (mhz * 1e6)
            print(f"calibration for {mhz} MHz", flush=True)
            result = dline.calibrate(where, period, folder / f"calibration_{mhz}", samples=samples, paths=paths,
                                     detector=False, timing=1 / (CHANNELS_MHZ[-1] * 1e6), through=True,
                                     ends=not sample, session=session, spare=None if sample else spare)
            results[mhz] = result
            chosen["ref"].append(result["trim_r"])
            chosen["fb"].append(result["trim_f"])
            if result["step_f"] <= 0:
                raise spice.SimulationError("the fb unit delay does not grow with its fine code")
            figures[f"residual_{mhz}_ps"] = dline.residual(result["taps"], period) * 1e12
            figures[f"rest_repeated_{mhz}"] = result["rest_repeated"]
            figures[f"tau_f_{mhz}_ps"] = result["tau_f_s"] * 1e12
            figures[f"tau_r_{mhz}_ps"] = result["tau_r_s"] * 1e12
            figures[f"trim_f_{mhz}"] = result["trim_f"]
            figures[f"trim_r_{mhz}"] = result["trim_r"]
            figures[f"probes_{mhz}"] = result["runs"]["search"] + result["runs"]["rest"]

        # trim range, and fine range over coarse step around the codes in use
        if not sample:
            dline.coarse_ends(where, samples, chosen, folder / "coarse_ends", session=session)

    # rows: span at 600 MHz, the worse residual of the channels calibrated
    low = results[CHANNELS_MHZ[0]]
    figures["span_ns"] = dline.span(low["taps"]) * 1e9
    figures["residual_ps"] = max(figures[f"residual_{mhz}_ps"] for mhz in results)

    # residual over its bound without mismatch, with the mean fine step of the fb line's coarse
    # setting as the trim step
    # Adjacent fine codes differ by 0.1 to 0.6 ps, so the step between the two nearest probed codes
    # would move the ratio by a factor of 2 or more with the codes that the search happened to probe.
    if not sample:
        for mhz in results:
            step = dline.setting_step(samples["fb"], results[mhz]["trim_f"])
            figures[f"trim_step_{mhz}_ps"] = step * 1e12
            figures[f"residual_ratio_{mhz}"] = (figures[f"residual_{mhz}_ps"] * 1e-12
                                                / (math.sqrt((FB_ELEMENTS ** 2 - 1) / 12) * step))
        figures["residual_ratio"] = max(figures[f"residual_ratio_{mhz}"] for mhz in results)

        trims = dline.trim_figures(samples)
        for mhz in CHANNELS_MHZ:
            figures[f"trim_miss_{mhz}_ps"] = dline.miss(trims, 1 / (mhz * 1e6)) * 1e12
        figures["tau_f_min_ps"] = trims["f"]["low"] * 1e12
        figures["tau_f_max_ps"] = trims["f"]["high"] * 1e12
        figures["tau_r_min_ps"] = trims["r"]["low"] * 1e12
        figures["tau_r_max_ps"] = trims["r"]["high"] * 1e12
        figures["fine_over_coarse_ps"] = min(trims[line]["overlap"] for line in trims) * 1e12
        figures["fine_step_ps"] = max(trims[line]["step"] for line in trims) * 1e12

    # multiplexer paths and elements at the 600 MHz codes
    spread, scatter = [], []
    for line, code in (("ref", low["trim_r"]), ("fb", low["trim_f"])):
        spread.append(float(np.std(paths[line])))
        elements = np.diff(samples[line][code])
        scatter.append(float(np.std(elements) / np.mean(elements)))
    figures["mux_spread_ps"] = max(spread) * 1e12
    figures["mux_spread_ref_ps"] = spread[0] * 1e12
    figures["mux_spread_fb_ps"] = spread[1] * 1e12
    figures["element_sigma_pct"] = max(scatter) * 100

    figures["extra_edges"] = paths["measured"]["extra_edges"]
    figures["supply_ua"] = paths["measured"]["supply"] * 1e6
    figures["bench_s"] = time.monotonic() - started

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"dline bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
