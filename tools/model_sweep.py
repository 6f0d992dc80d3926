#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_sweep.py  loop model over beta_P and TRACK's K_I share
# ----------------------------------------------------------------------------
"""Usage: model_sweep.py [-j N] [--cold] FITS.json [FITS.json ...]

Runs the model of boxtick.model_figures on the integer channel and the fitted fractional channel of
each corner's fits, over the TRACK settings below, seed 1, and prints one line a setting and channel.
With --cold it runs cold starts without the DCO noise instead, at beta_P 50 ppm and three DAC gains.
"""
import argparse
import json
import math
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boxtick import model as m                 # noqa: E402
from boxtick import model_figures as figures   # noqa: E402
from boxtick import model_logic as logic       # noqa: E402

# (beta_P in ppm, K_I over K_P in TRACK)
SETTINGS = ((50, 1 / 128), (75, 1 / 128), (100, 1 / 128), (75, 1 / 32), (100, 1 / 32),
            (75, 1 / 16), (100, 1 / 16), (75, 1 / 8), (100, 1 / 8))
SEED = 1

# cold starts: the model bench's channels and the fitted one, then near-integer ones from reset trims
COLD_CHANNELS = figures.LOCK_CHANNELS + ((15, 59000),) + tuple((15, value) for value in figures.LOCK_FRACTIONS)


def one(job):
    path, beta, share, which = job
    m.GEAR_STEPS["track"] = (1, share)
    fits = json.loads(Path(path).read_text())
    integer, fractional = figures.channels(fits, beta)
    channel = integer if which == "integer" else fractional[0]
    run = figures.run_loop(fits, channel, figures.SETTLE_CYCLES + figures.RECORD_CYCLES, SEED)
    dt = run["dt"][figures.SETTLE_CYCLES:]
    line = {"corner": fits["corner"], "beta": beta, "share": share, "channel": channel.name,
            "missed": int(np.sum(~np.isfinite(dt))), "rms_ps": float(np.nanstd(dt)) * 1e12}
    if line["missed"] == 0:
        result = figures.analyse(fits, channel, SEED)
        line.update(bw_mhz=result["bw"] / 1e6, peaking_db=result["peaking"], linear_ps=result["jitter"] * 1e12,
                    spur_dbc=result["spur"])
    jitter, slips = figures.output_jitter(fits, channel, SEED)
    line["jitter_ps"] = jitter * 1e12 if slips == 0 else float("nan")
    line["jitter_slips"] = int(slips)
    return line


def cold(job):
    path, nint, nfrac, gain = job
    fits = json.loads(Path(path).read_text())
    start = logic.cold_start(fits, nint, nfrac, figures.BETA_P_PPM, seed=SEED, dac_gain=gain, noise=False)
    return fits["corner"], nint, nfrac, gain, start["acq_us"], start["lock_us"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=1)
    parser.add_argument("--cold", action="store_true")
    parser.add_argument("fits", nargs="+")
    arguments = parser.parse_args()
    if arguments.cold:
        jobs = [(path, nint, nfrac, gain) for path in arguments.fits for nint, nfrac in COLD_CHANNELS
                for gain in figures.DAC_GAINS]
        print(f"{'corner':6} {'channel':12} {'DAC gain':>8} {'ACQ us':>7} {'lock us':>8}")
        with Pool(arguments.j) as pool:
            for corner, nint, nfrac, gain, acq, lock in pool.imap(cold, jobs):
                print(f"{corner:6} {f'{nint}+{nfrac}':12} {gain:8.1f} {acq:7.2f} {lock:8.2f}", flush=True)
        return
    jobs = [(path, beta, share, which) for path in arguments.fits for beta, share in SETTINGS
            for which in ("integer", "fractional")]
    print(f"{'corner':6} {'beta_P':>6} {'K_I/K_P':>7} {'channel':15} {'missed':>6} {'rms ps':>8} "
          f"{'bw MHz':>6} {'peak dB':>7} {'linear ps':>9} {'spur dBc':>8} {'jitter ps':>9}")
    with Pool(arguments.j) as pool:
        for line in pool.imap(one, jobs):
            linear = (f"{line['bw_mhz']:6.2f} {line['peaking_db']:7.2f} {line['linear_ps']:9.1f} {line['spur_dbc']:8.1f}"
                      if "bw_mhz" in line else f"{'-':>6} {'-':>7} {'-':>9} {'-':>8}")
            print(f"{line['corner']:6} {line['beta']:6.0f} {'1/%d' % round(1 / line['share']):>7} "
                  f"{line['channel']:15} {line['missed']:6d} {line['rms_ps']:8.1f} {linear} "
                  f"{line['jitter_ps']:9.1f}", flush=True)


if __name__ == "__main__":
    main()
