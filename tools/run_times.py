#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_times.py  bench minutes and core-minutes of a sign-off run
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

# Processes that a run of each bench keeps busy side by side
LANES = {
    "loop":  2,    # settling run beside the phase and transistor runs
    "model": 2,    # DCO and line fits in two lanes, then the model on one
    "logic": 5,    # cocotb groups
    "flow":  3,    # the stock flow's cores
}


def runs(folder):
    """(bench, run, minutes) for each command run under folder/spec, from its command files' times."""
    found = []
    for start in sorted(Path(folder).glob("spec/*/*/command.log.cmd")):
        end = start.with_name("command.log")
        if not end.is_file():
            raise SystemExit(f"{start.parent}: the run has no command.log, so it did not end")
        minutes = (end.stat().st_mtime - start.stat().st_mtime) / 60
        found.append((start.parent.parent.name, start.parent.name, minutes))
    if not found:
        raise SystemExit(f"{folder} holds no command runs under spec/")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off output folders, such as build/signoff/boxtick")
    arguments = parser.parse_args()
    total = 0.0
    print(f"{'bench':10s} {'run':28s} {'minutes':>8s} {'lanes':>6s} {'core-min':>9s}")
    for folder in arguments.folders:
        for bench, run, minutes in runs(folder):
            lanes = LANES.get(bench, 1)
            total += minutes * lanes
            print(f"{bench:10s} {run:28s} {minutes:8.1f} {lanes:6d} {minutes * lanes:9.1f}")
    print(f"{'all':10s} {'':28s} {'':8s} {'':6s} {total:9.1f}")


if __name__ == "__main__":
    sys.exit(main())
