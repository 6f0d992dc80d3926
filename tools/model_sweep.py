#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_sweep.py  loop model over beta_P and TRACK's K_I share
# ----------------------------------------------------------------------------
"""Usage: model_sweep.py [-j N] [--cold | --aim [--seeds S,S,...]] FITS.json [FITS.json ...]

Runs the model of boxtick.model_figures on the integer channel and the fitted fractional channel of
each corner's fits, over the TRACK settings below, seed 1, and prints one line a setting and channel.
With --cold it runs cold starts without the DCO noise instead, at beta_P 50 ppm and three DAC gains.
With --aim it runs the model bench's whole figures on each fits and seed, every DCO noise source
lowered by the least cut that meets the DCO's noise aim below, and prints every figure and the
figures' CPU minutes.
"""
import argparse
import json
import sys
import time
from multiprocessing import Pool
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boxtick import model as m                 # noqa: E402
from boxtick import model_figures as figures   # noqa: E402
from boxtick import model_logic as logic       # noqa: E402
from boxtick import model_noise as noise       # noqa: E402

# (beta_P in ppm, K_I over K_P in TRACK)
SETTINGS = ((50, 1 / 128), (75, 1 / 128), (100, 1 / 128), (75, 1 / 32), (100, 1 / 32),
            (75, 1 / 16), (100, 1 / 16), (75, 1 / 8), (100, 1 / 8))
SEED = 1

# the DCO's noise aim: L(1 MHz) in dBc/Hz, frequency wander in ppm rms from 10 kHz to 1 MHz
AIM_L_1M   = -99.0
AIM_WANDER = 30.0

# cold starts: the model bench's channels and the fitted one, then near-integer ones from reset trims
COLD_CHANNELS = figures.LOCK_CHANNELS + ((15, 59000),) + tuple((15, value) for value in figures.LOCK_FRACTIONS)


def one(job):
    path, beta, share, which = job
    m.GEAR_STEPS["track"] = (1, share)
    fits = json.loads(Path(path).read_text())
    integer, fractional = figures.channels(fits, beta)
    channel = integer if which == "integer" else fractional[0]
    result = figures.analyse(fits, channel, SEED)
    line = {"corner": fits["corner"], "beta": beta, "share": share, "channel": channel.name}
    if result["slips"]:
        line["slipped"] = result["slipped"]
        return line
    jitter, slips = figures.output_jitter(result["run"])
    line.update(rms_ps=result["sigma_rms"] * 1e12, bw_mhz=result["bw"] / 1e6, peaking_db=result["peaking"],
                linear_ps=result["jitter"] * 1e12, spur_dbc=result["spur"], jitter_ps=jitter * 1e12)
    if slips:
        line["slipped"] = result["run"].stopped("jitter run")
    return line


def aim(job):
    path, seed = job
    fits, cut = noise.lowered(json.loads(Path(path).read_text()), AIM_L_1M, AIM_WANDER)
    level = float(np.interp(6.0, np.log10(fits["dco_noise"]["offsets_hz"]), fits["dco_noise"]["total"]))
    begun = time.process_time()
    rows = figures.figures(fits, seed)
    return fits["corner"], seed, cut, noise.wander_ppm(fits), level, rows, (time.process_time() - begun) / 60


def cold(job):
    path, nint, nfrac, gain = job
    fits = json.loads(Path(path).read_text())
    start = logic.cold_start(fits, nint, nfrac, figures.BETA_P_PPM, seed=SEED, dac_gain=gain, noise=False)
    return fits["corner"], nint, nfrac, gain, start["acq_us"], start["lock_us"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=1)
    parser.add_argument("--cold", action="store_true")
    parser.add_argument("--aim", action="store_true")
    parser.add_argument("--seeds", default=str(SEED), help="comma-separated, as 1,2")
    parser.add_argument("fits", nargs="+")
    arguments = parser.parse_args()
    if arguments.aim:
        jobs = [(path, int(seed)) for path in arguments.fits for seed in arguments.seeds.split(",")]
        with Pool(arguments.j) as pool:
            for corner, seed, cut, wander, level, rows, minutes in pool.imap(aim, jobs):
                print(f"{corner} seed {seed}: noise cut {cut:.2f} dB, wander {wander:.1f} ppm, "
                      f"L(1 MHz) {level:.1f} dBc/Hz, figures {minutes:.2f} CPU minutes", flush=True)
                for name, value in rows.items():
                    values = value if isinstance(value, (list, tuple)) else [value]
                    print(f"    {name:22} = {', '.join(f'{float(item):.6g}' for item in values)}", flush=True)
        return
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
    print(f"{'corner':6} {'beta_P':>6} {'K_I/K_P':>7} {'channel':15} {'rms ps':>8} {'bw MHz':>6} {'peak dB':>7} "
          f"{'linear ps':>9} {'spur dBc':>8} {'jitter ps':>9}")
    with Pool(arguments.j) as pool:
        for line in pool.imap(one, jobs):
            head = f"{line['corner']:6} {line['beta']:6.0f} {'1/%d' % round(1 / line['share']):>7} {line['channel']:15}"
            if "bw_mhz" in line:
                print(f"{head} {line['rms_ps']:8.1f} {line['bw_mhz']:6.2f} {line['peaking_db']:7.2f} "
                      f"{line['linear_ps']:9.1f} {line['spur_dbc']:8.1f} {line['jitter_ps']:9.1f}", flush=True)
            if "slipped" in line:
                print(f"{head} slipped: {line['slipped']}", flush=True)


if __name__ == "__main__":
    main()
