#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# long_run.py  a command bench at one corner, without a time limit
# ----------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "boxtick.limits.toml"
CONFIG = ROOT / "signoff" / "boxtick.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# The same start-up lines as the sign-off runs, so that both simulate alike.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    sys.exit(f"no corner {name} in {LIMITS}")


def header(entry):
    # The kit pairs its passive corners with typical transistors only, so such a corner needs the
    # section rewriting that the sign-off runs do. Long runs stay at corners with typical passives.
    if entry.get("res", "typ") != "typ" or entry.get("cap", "typ") != "typ":
        sys.exit(f"corner {entry['name']} has corner passives; long runs take corners with typical passives only")
    lines = [f".lib {KIT} {entry['process']}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", help="the bench's [[bench]] name in signoff/boxtick.toml")
    parser.add_argument("corner")
    parser.add_argument("folder")
    arguments = parser.parse_args()

    bench = next(entry for entry in tomllib.loads(CONFIG.read_text())["bench"] if entry["name"] == arguments.bench)
    entry = corner(arguments.corner)
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(entry))
    (folder / "cells.spice").write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text()
                                                for cell in bench["cell"]))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    environment = os.environ | {
        "SIGNOFF_CORNER": entry["name"], "SIGNOFF_PROCESS": entry["process"], "SIGNOFF_VDD": str(entry["vdd"]),
        "SIGNOFF_TEMP": str(entry["temp"]), "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}
    with open(folder / "command.log", "w") as log:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench["command"]], cwd=ROOT, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    print((folder / "command.log").read_text(), end="")
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
