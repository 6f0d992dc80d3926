#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dco_steps.py  fine DAC steps at every carry, DC sweep
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boxtick import dco, measure, spice  # noqa: E402

BAND = 0

# vn moves about 40 uV a code, so the Newton tolerances must sit well below that.
OPTIONS = ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"


def deck(where):
    text = ["* dco fine DAC steps"] + dco.bench_lines(where) + ["", "*---- codes from one swept source"]
    codes = dco.carry_codes()
    table = ", ".join(f"{index}, {code}" for index, code in enumerate(codes))
    text += ["Vindex index  0      0",
             f"Bcode  code   0      v = pwl(v(index), {table})"]
    for bit in range(6):
        text.append(f"Rb{bit}    {'vdd' if (BAND >> bit) & 1 else '0'}  b{bit}  1k")
    for bit in range(10):
        weight, twice = 2 ** bit, 2 ** (bit + 1)
        text += [f"Bf{bit}    sf{bit}  0  v = {{vdd}}*(floor(v(code)/{weight}+1e-6) - 2*floor(v(code)/{twice}+1e-6))",
                 f"Rf{bit}    sf{bit}  f{bit}  1k"]
    text += ["", OPTIONS,
             f".dc Vindex 0 {len(codes) - 1} 1",
             ".control",
             "set wr_singlescale",
             "run",
             "wrdata steps.txt v(xdco.vn) v(code)",
             ".endc",
             ".end"]
    return "\n".join(text) + "\n"


def main():
    where = spice.corner()
    folder = where["folder"]
    spice.run(deck(where), folder / "steps", "steps")
    sweep = spice.read_wrdata(folder / "steps" / "steps.txt", ["v(xdco.vn)", "v(code)"])
    codes = np.round(sweep["v(code)"]).astype(int)
    if not np.array_equal(codes, dco.carry_codes()):
        raise measure.MeasureError("the DC sweep did not step through the carry codes")
    steps = dco.carry_steps(codes, sweep["v(xdco.vn)"])
    units = [steps[code] for code in steps if code % 64 == 0]
    inner = [steps[code] for code in steps if code % 64 != 0]
    figures = {
        "carry_step_min_lsb":  min(steps.values()),
        "unit_carry_min_lsb":  min(units),
        "unit_carry_max_lsb":  max(units),
        "inner_carry_min_lsb": min(inner),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dco_steps: {error}", file=sys.stderr)
        sys.exit(1)
