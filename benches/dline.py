# ----------------------------------------------------------------------------
# dline.py  delay-line bench: span, residual and detector
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boxtick import dline, spice  # noqa: E402

PERIOD = 1 / 600e6
FB_ELEMENTS = 22


def start_code(tau):
    """Coarse setting whose middle lies nearest tau at typical, fine code 16."""
    coarse = round((tau - 63e-12) / 6.5e-12)
    return dline.trim_code(min(7, max(0, coarse)), 16)


def main():
    where = spice.corner()
    folder = Path(where["folder"])
    sample = bool(where["seed"])
    print(f"dline bench at {where['name']}{' sample ' + where['seed'] if sample else ''}", flush=True)

    # calibration for a 600 MHz period
    result = dline.calibrate(where, PERIOD, folder / "calibration",
                             start_code(7 * PERIOD / 128), start_code(PERIOD / 16))
    taps, trim_r, trim_f = result["taps"], result["trim_r"], result["trim_f"]

    # fine step of the fb element at its calibrated coarse setting
    other = trim_f + (8 if trim_f & 31 < 16 else -8)
    near = dline.probe(where, trim_r, trim_f, folder / "step", "here")
    far = dline.probe(where, trim_r, other, folder / "step", "there")
    step = (dline.unit_delay(far["fb"]) - dline.unit_delay(near["fb"])) / (other - trim_f)
    if step <= 0:
        raise spice.SimulationError("the fb unit delay does not grow with its fine code")

    residual = dline.residual(taps, PERIOD)
    figures = {
        "span_ns": dline.span(taps) * 1e9,
        "residual_ps": residual * 1e12,
        "residual_ratio": residual / (math.sqrt((FB_ELEMENTS ** 2 - 1) / 12) * step),
        "tau_f_ps": dline.unit_delay(taps["fb"]) * 1e12,
        "tau_r_ps": dline.unit_delay(taps["ref"]) * 1e12,
        "trim_f": trim_f,
        "trim_r": trim_r,
        "trim_step_ps": step * 1e12,
        "supply_ua": result["measured"]["supply"] * 1e6,
    }

    # detector, left out of the mismatch samples to keep them short
    if not sample:
        measured = result["measured"]
        lead = -(measured["skew"] + measured["fb"][0] - measured["ref"][0])
        decision = dline.detector(where, trim_r, trim_f, folder / "detector", lead)
        figures["offset_ps"] = decision["offset"] * 1e12
        figures["resolve_ns"] = decision["resolve"] * 1e9

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"dline bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
