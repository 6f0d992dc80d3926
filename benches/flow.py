#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("sky130hd") / "boxtick" / "base"
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- report sections
SECTION = re.compile(r"^=+\n(?P<title>[^\n]*)\n-+\n", re.M)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", re.M)
CORNER = re.compile(r"^Corner: (\S+)", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M)


def sections(text):
    """{title: body} of a report written by the flow's report_metrics."""
    found = list(SECTION.finditer(text))
    parts = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        parts[match.group("title").strip()] = text[match.end():end]
    return parts


def section(text, suffix):
    for title, body in sections(text).items():
        if title.endswith(suffix):
            return body
    raise FlowError(f"the report has no section '{suffix}'")


# ---------------------------------------------------------------- timing
def worst_slack(text, delay):
    """Worst slack in ns over every path group and corner of report_checks -path_delay max or min."""
    if delay not in ("max", "min"):
        raise ValueError(delay)
    body = section(text, f"report_checks -path_delay {delay}")
    slacks = [float(value) for value in SLACK.findall(body)]
    if not slacks:
        raise FlowError(f"report_checks -path_delay {delay} lists no slack")
    return min(slacks)


def power_by_corner(text):
    """{corner: total power in mW} from report_power, one table a corner."""
    body = section(text, "report_power")
    corners = list(CORNER.finditer(body))
    if not corners:
        raise FlowError("report_power names no corner")
    power = {}
    for index, match in enumerate(corners):
        end = corners[index + 1].start() if index + 1 < len(corners) else len(body)
        totals = POWER_TOTAL.findall(body[match.end():end])
        if len(totals) != 1:
            raise FlowError(f"report_power gives no single total for corner {match.group(1)}")
        try:
            power[match.group(1)] = float(totals[0][3]) * 1e3
        except ValueError:
            raise FlowError(f"report_power total {totals[0][3]!r} is not a number") from None
    return power


# ---------------------------------------------------------------- routing
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"Found (\d+) net violations\.")
NOT_ROUTED = re.compile(r"^.*Net \S+ is not routed\.", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


def last_count(pattern, log_text, missing):
    counts = pattern.findall(log_text)
    if not counts:
        raise FlowError(missing)
    return int(counts[-1])


def route_count(log_text):
    """Violations left by the detailed router's last iteration."""
    return last_count(ROUTE_COUNT, log_text, "the route log holds no violation count: detailed routing did not finish")


def drc_entries(report_text):
    """Violations listed in the detailed router's DRC report; an empty report lists none."""
    entries = len(DRC_ENTRY.findall(report_text))
    if entries == 0 and report_text.strip():
        raise FlowError("the DRC report holds text but no violation entry")
    return entries


def antenna_nets(log_text):
    """Nets that break the antenna rule in the last check_antennas of the route log."""
    return last_count(ANTENNA_NETS, log_text, "the route log holds no check_antennas result")


def unrouted_nets(log_text):
    named = len(NOT_ROUTED.findall(log_text))
    if named == 0 and "Design has unrouted nets" in log_text:
        raise FlowError("the route log reports unrouted nets without naming them")
    return named


def route_violations(log_text, drc_text):
    """(routing DRC, antenna nets, unrouted nets), with the router's log and report in agreement."""
    drc = drc_entries(drc_text)
    logged = route_count(log_text)
    if drc != logged:
        raise FlowError(f"the DRC report lists {drc} violations and the route log {logged}")
    return drc, antenna_nets(log_text), unrouted_nets(log_text)


# ---------------------------------------------------------------- cells
CELL_ROW = re.compile(r"^  (\S[^\n]*?)\s+(\d+)\s+[\d.]+\s*$", re.M)
PHYSICAL = ("Fill cell", "Tap cell", "Endcap cell")


def cell_count(log_text):
    """Cells of the final design from report_cell_usage, without fill, tap and end caps."""
    at = log_text.rfind("Cell type report:")
    if at < 0:
        raise FlowError("the final log holds no cell usage report")
    rows = {}
    for match in CELL_ROW.finditer(log_text, at):
        if match.group(1) in rows:
            break
        rows[match.group(1)] = int(match.group(2))
        if match.group(1) == "Total":
            break
    if "Total" not in rows:
        raise FlowError("the cell usage report has no total")
    return rows["Total"] - sum(rows.get(kind, 0) for kind in PHYSICAL)


# ---------------------------------------------------------------- run
def read(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    return path.read_text(errors="replace")


def run_flow(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    log_path = folder / "flow.log"
    start = time.monotonic()
    with log_path.open("w") as log:
        run = subprocess.run([str(RUN_SCRIPT), str(folder)], stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if run.returncode:
        tail = "".join(log_path.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow stopped with exit code {run.returncode}:\n{tail}")
    return minutes


def figures(folder):
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN
    finish = read(reports / "6_finish.rpt")
    route_log = read(logs / "5_2_route.log")

    power = power_by_corner(finish)
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise FlowError(f"report_power has no table for {missing}")
    drc, antenna, unrouted = route_violations(route_log, read(reports / "5_route_drc.rpt"))
    return {
        "setup_slack_ns": worst_slack(finish, "max"),
        "hold_slack_ns":  worst_slack(finish, "min"),
        "route_drc":      drc,
        "antenna_nets":   antenna,
        "unrouted_nets":  unrouted,
        "violations":     drc + antenna + unrouted,
        "cells":          cell_count(read(logs / "6_report.log")),
        "power_slow_mw":  power["slow"],
        "power_fast_mw":  power["fast"],
        "power_mw":       max(power.values()),
    }


def report(folder, minutes=None):
    result = figures(folder)
    print(f"# flow run in {folder}")
    print(f"# power at the flow's default activity: slow {result['power_slow_mw']:.3f} mW, "
          f"fast {result['power_fast_mw']:.3f} mW")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {result[name]:.4f}")
    for name in ("violations", "route_drc", "antenna_nets", "unrouted_nets", "cells"):
        print(f"{name} = {result[name]}")
    print(f"power_mw = {result['power_mw']:.4f}")
    if minutes is not None:
        print(f"run_minutes = {minutes:.2f}")


def main(arguments):
    # make flow: the figures of a run already made in the given folder
    if arguments[:1] == ["--read"]:
        if len(arguments) != 2:
            raise FlowError("usage: flow.py --read FOLDER")
        report(Path(arguments[1]).resolve())
        return

    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        if name not in os.environ:
            raise FlowError(f"{name} is not set; run this bench through signoff")

    # signoff watches both files; the flow needs no SPICE from them
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        path = Path(os.environ[name])
        if not path.is_file():
            raise FlowError(f"{name} names {path}, which does not exist")
        path.read_bytes()

    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    minutes = run_flow(folder)
    report(folder, minutes)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
