# ----------------------------------------------------------------------------
# plant_fits.py  fits for the logic testbench's plant
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path

from boxtick import model

HERE    = Path(__file__).resolve().parent
ROOT    = HERE.parents[1]
CASES   = ROOT / "tests" / "cases"
FIGURES = HERE / "landing_figures.txt"

F_REF      = 50e6
FINE_CODES = (0, 256, 512, 768, 1023)
TRIM_RESET = 0x90

# Figures the landing did not print. Each is named where the testbench reports its fits.
# The DCO noise is the architecture's design target for L(1 MHz) at 800 MHz with a 1/f^2 slope,
# and the detector noise its design bound; neither is a measurement.
DESIGN_L_1MHZ_DBC = -98.0
DESIGN_CARRIER_HZ = 800e6
DESIGN_SAFF_S     = 0.3e-12
ASSUMED = ("dco_noise: the architecture's design target L(1 MHz) = -98 dBc/Hz at 800 MHz, 1/f^2",
           "saff_sigma_s: the architecture's design bound of 0.3 ps",
           "div_width_s and ld_width_s: not printed by the divider bench; the ld delay of "
           "ld_delay_periods DCO periods is used for both",
           "div_delay_s at ff: the divider bench did not run at ff, so tt's figure stands in",
           "bands_hz: band ends spaced evenly in log f between fmax (band 0) and fmin (band 63), "
           "each band spanning 1023 fine steps of fine_step_ppm",
           "trim_table: linear in the trim with trim_step_ps a code, set so that the reset trim "
           "0x90 (or the trim a case names) gives tau_f = T_v/16 and tau_r = 7 T_v/128",
           "fine_settle_s: the landing printed no fine settling time, so a new code moves the DCO at ld")


class FiguresError(ValueError):
    pass


def landing_figures(path=FIGURES):
    """Corner -> {figure: value} from the landing's table; a missing or garbled table fails."""
    rows = [line.split() for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if len(rows) < 2:
        raise FiguresError(f"{path} holds no figures")
    header, figures = rows[0], {}
    for row in rows[1:]:
        if len(row) != len(header):
            raise FiguresError(f"{path}: row {row} does not match {header}")
        try:
            figures[row[0]] = {name: float(value) for name, value in zip(header[1:], row[1:])}
        except ValueError:
            raise FiguresError(f"{path}: row {row} holds a value that is not a number") from None
    return figures


def tuning_bands(fmin_hz, fmax_hz, step_ppm):
    """64 pairs [f(band, fine 0), f(band, fine 1023)], band 0 fastest."""
    span = (1 + step_ppm * 1e-6) ** model.FINE_MAX
    ratio = (fmax_hz / (fmin_hz * span)) ** (1 / (model.BANDS - 1))
    if ratio <= 1:
        raise FiguresError("the fine range alone covers fmin to fmax")
    highs = [fmax_hz / ratio ** band for band in range(model.BANDS)]
    return [[high / span, high] for high in highs]


def noise_entry():
    offsets = [10 ** (4 + index * 0.25) for index in range(17)]
    level = [DESIGN_L_1MHZ_DBC - 20 * math.log10(offset / 1e6) for offset in offsets]
    return {"carrier_hz": DESIGN_CARRIER_HZ, "offsets_hz": offsets, "sources": {"design_target": level},
            "total": level}


def from_figures(corner, nint, nfrac, trim_f=TRIM_RESET, trim_r=TRIM_RESET, figures=None):
    """Fits for one corner and channel built from the landing's block figures."""
    figures = figures or landing_figures()
    if corner not in figures:
        raise FiguresError(f"no figures for corner {corner!r}")
    row = figures[corner]
    target = (nint + nfrac / model.FRACTION) * F_REF
    period = 1 / target
    bands = tuning_bands(row["fmin_mhz"] * 1e6, row["fmax_mhz"] * 1e6, row["fine_step_ppm"])
    inside = [band for band, (low, high) in enumerate(bands) if low <= target <= high]
    if not inside:
        raise FiguresError(f"{target / 1e6:.1f} MHz lies in no band at {corner}")
    middle = lambda band: abs(math.log(target / bands[band][0]) / math.log(bands[band][1] / bands[band][0]) - 0.5)
    band = min(inside, key=middle)
    low, high = bands[band]
    fine_hz = [low * (high / low) ** (code / model.FINE_MAX) for code in FINE_CODES]
    word = math.log(target / low) / math.log(high / low) * model.FINE_MAX * (1 << model.DITHER_BITS)

    # lines: taps at the unit delay of the trim in use, trims linear about the named trim
    step = row["trim_step_ps"] * 1e-12
    tau_f, tau_r = period / 16, 7 * period / 128
    trims = list(range(0, 256, 8)) + [255]
    table = {"trim": trims,
             "tau_f_s": [tau_f + step * (trim - trim_f) for trim in trims],
             "tau_r_s": [tau_r + step * (trim - trim_r) for trim in trims]}
    if min(table["tau_f_s"] + table["tau_r_s"]) <= 0:
        raise FiguresError("the trim table reaches a delay that is not positive")
    delay = row["ld_delay_periods"] * period
    fits = {
        "corner": corner, "f_ref_hz": F_REF, "nint": int(nint), "nfrac": int(nfrac), "band": band,
        "fine_codes": list(FINE_CODES), "fine_hz": fine_hz, "kdco_ppm": row["fine_step_ppm"],
        "preset_fine15": int(round(word)), "bands_hz": bands,
        "div_delay_s": row["div_delay_ps"] * 1e-12, "ld_delay_s": delay, "div_width_s": delay,
        "ld_width_s": delay, "fine_settle_s": 0.0,
        "trim_f": TRIM_RESET, "trim_r": TRIM_RESET, "tau_f_s": tau_f, "tau_r_s": tau_r, "trim_table": table,
        "tap_f_s": [index * tau_f for index in range(model.FB_TAPS)],
        "tap_r_s": [index * tau_r for index in range(model.REF_TAPS)],
        "saff_offset_s": row["offset_ps"] * 1e-12, "saff_sigma_s": DESIGN_SAFF_S, "line_jitter_s": 0.0,
        "dco_noise": noise_entry(), "notes": list(ASSUMED),
    }
    # taps are read at the unit delay of the fits' trims
    fits["tap_f_s"] = [index * (tau_f + step * (TRIM_RESET - trim_f)) for index in range(model.FB_TAPS)]
    fits["tap_r_s"] = [index * (tau_r + step * (TRIM_RESET - trim_r)) for index in range(model.REF_TAPS)]
    return model.check_fits(fits)


def for_case(corner, nint, nfrac, trim_f=TRIM_RESET, trim_r=TRIM_RESET):
    """The corner's fits file where one exists, with the case's channel; otherwise from the figures."""
    path = CASES / f"fits_{corner}.json"
    if path.is_file() and trim_f == TRIM_RESET and trim_r == TRIM_RESET:
        fits = json.loads(path.read_text())
        fits.update({"nint": int(nint), "nfrac": int(nfrac)})
        source = str(path.relative_to(ROOT))
        # A corner fitted before its DCO noise estimate existed gets the design target, and says so.
        if "dco_noise" not in fits:
            fits["dco_noise"] = noise_entry()
            fits.setdefault("notes", []).append(ASSUMED[0])
            source += " with the design-target DCO noise"
        return model.check_fits(fits), source
    return from_figures(corner, nint, nfrac, trim_f, trim_r), "landing figures"
