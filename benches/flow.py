#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
COCOTB = ROOT / "tests" / "cocotb"
DESIGN = Path("sky130hd") / "boxtick" / "base"
CORNERS = ("slow", "fast")
FLOW_CORES = 3

# Activity for the logic's power: a locked run of the logic testbench at tt on 16 + 19661/65536
# (815 MHz), dumped from 2 us after lock for 10 us, against the kit's typical Liberty.
TYPICAL_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" \
              / "sky130_fd_sc_hd__tt_025C_1v80.lib"
POWER_SETTLE_PS = 2_000_000
POWER_WINDOW_PS = 10_000_000
CLOCK_PORTS = ("clk_ref_i", "clk_ld_i", "clk_pre_i")
# The rest take OpenSTA's default activity. Icarus dumps no unpacked array, so the trim curve's
# 112 flip-flops, which hold still in lock, are among them.
ANNOTATED_LEAST = 0.90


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


# ---------------------------------------------------------------- activity
VCD_SCOPE = re.compile(r"\$scope\s+\S+\s+(\S+)\s+\$end")
VCD_VAR = re.compile(r"\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[(\d+)(?::(\d+))?\])?\s+\$end")


def toggle_rates(vcd_path, start_ps, window_ps):
    """{(path, bit): (toggles, high share)} of every dumped bit over [start, start + window).

    path is the dotted name below the dumped top (u_loop.u_filter.integ_q), bit None for a scalar.
    """
    if not vcd_path.is_file():
        raise FlowError(f"the activity run wrote no {vcd_path.name}")
    end_ps = start_ps + window_ps
    codes, scopes, state = {}, [], {}
    now, header = None, True
    with vcd_path.open() as handle:
        for line in handle:
            line = line.strip()
            if header:
                if line.startswith("$scope"):
                    match = VCD_SCOPE.match(line)
                    if not match:
                        raise FlowError(f"{vcd_path.name}: unreadable scope {line!r}")
                    scopes.append(match.group(1))
                elif line.startswith("$upscope"):
                    scopes.pop()
                elif line.startswith("$var"):
                    match = VCD_VAR.match(line)
                    if not match:
                        raise FlowError(f"{vcd_path.name}: unreadable variable {line!r}")
                    width, code, name = int(match.group(1)), match.group(2), match.group(3)
                    path = ".".join(scopes[1:] + [name])
                    if width == 1 and match.group(4) is None:
                        bits = [(path, None)]
                    else:
                        high = int(match.group(4)) if match.group(4) else width - 1
                        low = int(match.group(5)) if match.group(5) else high - width + 1
                        step = -1 if high >= low else 1
                        bits = [(path, bit) for bit in range(high, low + step, step)]
                    codes.setdefault(code, []).extend([bits])
                elif line.startswith("$enddefinitions"):
                    header = False
                continue
            if not line or line.startswith("$"):
                continue
            if line[0] == "#":
                now = int(line[1:])
                if now >= end_ps:
                    break
                continue
            # Icarus lists the parameters' values before the first time
            if now is None:
                continue
            if line[0] in "bB":
                value, code = line[1:].split()
            else:
                value, code = line[0], line[1:]
            for bits in codes.get(code, []):
                digits = value.rjust(len(bits), "0" if value[0] in "01" else value[0])[-len(bits):]
                for key, digit in zip(bits, digits):
                    level = 1 if digit == "1" else 0
                    toggles, high, last, since = state.get(key, (0, 0, None, max(now, start_ps)))
                    at = max(now, start_ps)
                    if last == 1:
                        high += at - since
                    if last is not None and level != last and now >= start_ps:
                        toggles += 1
                    state[key] = (toggles, high, level, at)
    if now is None or now < end_ps - 1:
        raise FlowError(f"{vcd_path.name} ends at {now} ps, before the window's end at {end_ps} ps")
    rates = {}
    for key, (toggles, high, last, since) in state.items():
        if last == 1:
            high += end_ps - since
        rates[key] = (toggles, high / window_ps)
    if not rates:
        raise FlowError(f"{vcd_path.name} holds no value change")
    return rates


FLOP = re.compile(r"^\s*(sky130_fd_sc_hd__(?:df|edf|sdf|dlx|dlr)\w*)\s+(\\\S+|\w+)\s*\(", re.M)
REGISTER_BIT = re.compile(r"^(?P<path>[^\[$]+)(?:\[(?P<bit>\d+)\])?\$")


def flop_names(netlist_text):
    """{instance: (path, bit)} of the netlist's flip-flops that keep their register's name."""
    flops = {}
    for match in FLOP.finditer(netlist_text):
        name = match.group(2).lstrip("\\")
        found = REGISTER_BIT.match(name)
        flops[name] = (found.group("path"), int(found.group("bit"))) if found and found.group("bit") else \
                      ((found.group("path"), None) if found else None)
    if not flops:
        raise FlowError("the final netlist holds no flip-flop")
    return flops


def tcl_name(name):
    return "{" + name + "}"


def power_script(folder, rates, flops, window_ps):
    """The OpenSTA script for the routed design's power with the run's clocks and toggle rates."""
    results = folder / "results" / DESIGN
    spef = results / "6_final.spef"
    for path in (results / "6_final.odb", spef, TYPICAL_LIB):
        if not path.is_file():
            raise FlowError(f"the power estimate needs {path}, which does not exist")
    ref_period = None
    lines = [f"read_liberty {TYPICAL_LIB}", f"read_db {results / '6_final.odb'}", f"read_spef {spef}"]
    for port in CLOCK_PORTS:
        edges = rates.get((port, None), (0, 0))[0] // 2
        if edges < 10:
            raise FlowError(f"{port} has {edges} rising edges in the window, too few for a period")
        period_ns = window_ps / edges / 1000
        lines.append(f"create_clock -name {port} -period {period_ns:.4f} [get_ports {port}]")
        if port == "clk_ref_i":
            ref_period = period_ns
    cycles = window_ps / 1000 / ref_period

    # every input port but the clocks, and every flip-flop that keeps its register's name
    lines += ["set annotated 0", "set missing 0",
              "proc annotate {pin activity duty} {",
              "  set pins [get_pins -quiet $pin]",
              "  if {[llength $pins] == 0} { set pins [get_pins -quiet [string map {\\[ \\\\\\[ \\] \\\\\\]} $pin]] }",
              "  if {[llength $pins] == 0} { incr ::missing; return }",
              "  set_power_activity -pins $pins -activity $activity -duty $duty -clock clk_ref_i",
              "  incr ::annotated",
              "}",
              "set ports 0",
              "proc annotate_port {port activity duty} {",
              "  set found [get_ports -quiet $port]",
              "  if {[llength $found] == 0} { return }",
              "  set_power_activity -input_ports $found -activity $activity -duty $duty -clock clk_ref_i",
              "  incr ::ports",
              "}"]
    inputs = 0
    for (path, bit), (toggles, duty) in sorted(rates.items(), key=lambda item: (item[0][0], item[0][1] or 0)):
        if "." in path or path in CLOCK_PORTS or not path.endswith("_i") and path != "rst_ni":
            continue
        port = path if bit is None else f"{path}[{bit}]"
        lines.append(f"annotate_port {tcl_name(port)} {toggles / cycles:.6f} {duty:.6f}")
        inputs += 1
    unmatched = 0
    for name, key in sorted(flops.items()):
        if key is None or key not in rates:
            unmatched += 1
            continue
        toggles, duty = rates[key]
        lines.append(f"annotate {tcl_name(name + '/Q')} {toggles / cycles:.6f} {duty:.6f}")
    lines += ['puts "flops_annotated = $annotated"', 'puts "flops_missing = $missing"', 'puts "ports_annotated = $ports"',
              "report_power", "exit"]
    if inputs == 0:
        raise FlowError("the activity run gave no input port's toggle rate")
    return "\n".join(lines) + "\n", unmatched


def logic_power(folder):
    """Total power in mW of the routed netlist at tt, with the activity of a locked logic run."""
    from cocotb_tools.runner import Icarus

    # The runner asks vvp for no dump file, or for FST when waves are on. The activity needs the
    # value dump of power_dump.sv as VCD, so that one switch is replaced.
    class VcdIcarus(Icarus):
        def _test_command(self):
            return [["-vcd" if part in ("-none", "-fst") else part for part in command]
                    for command in super()._test_command()]

    # The runner hands its own sys.path to the simulator's Python, so the testbench's folders go there.
    for path in (str(ROOT), str(COCOTB)):
        if path not in sys.path:
            sys.path.insert(0, path)
    activity = folder / "activity"
    activity.mkdir(parents=True, exist_ok=True)
    vcd = activity / "power.vcd"
    for stale in (vcd, activity / "results.jsonl", activity / "results.xml"):
        stale.unlink(missing_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [COCOTB / "power_dump.sv"]
    runner = VcdIcarus()
    runner.build(sources=sources, hdl_toplevel="boxtick_top", build_dir=activity / "build",
                 build_args=["-g2012", "-s", "power_dump"], timescale=("1ps", "1ps"), always=True,
                 log_file=activity / "build.log")
    environment = {"LOGIC_RESULTS": str(activity / "results.jsonl"),
                   "PYTHONPATH": os.pathsep.join([str(COCOTB), str(ROOT), os.environ.get("PYTHONPATH", "")])}
    runner.test(test_module="test_boxtick", hdl_toplevel="boxtick_top", build_dir=activity / "build",
                test_dir=activity, results_xml=str(activity / "results.xml"), extra_env=environment,
                test_filter=r"\.power_window\b", log_file=activity / "test.log", timescale=("1ps", "1ps"),
                plusargs=["+power_window", f"+power_settle_ps={POWER_SETTLE_PS}",
                          f"+power_window_ps={POWER_WINDOW_PS}", f"+power_vcd={vcd}"])
    results = activity / "results.jsonl"
    records = [json.loads(line) for line in results.read_text().splitlines()] if results.is_file() else []
    if len(records) != 1 or not records[0].get("passed"):
        raise FlowError(f"the locked activity run failed: {records}")

    start = vcd_start(vcd)
    rates = toggle_rates(vcd, start, POWER_WINDOW_PS)
    flops = flop_names(read(folder / "results" / DESIGN / "6_final.v"))
    script, unmatched = power_script(folder, rates, flops, POWER_WINDOW_PS)
    (activity / "power.tcl").write_text(script)
    run = subprocess.run(["openroad", "-no_splash", "-exit", str(activity / "power.tcl")],
                         capture_output=True, text=True, cwd=activity)
    (activity / "power.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise FlowError(f"the power script stopped with exit code {run.returncode}")
    annotated = last_count(re.compile(r"flops_annotated = (\d+)"), run.stdout, "the power script gave no count")
    if last_count(re.compile(r"ports_annotated = (\d+)"), run.stdout, "the power script gave no port count") == 0:
        raise FlowError("no input port took a toggle rate")
    share = annotated / len(flops)
    if share < ANNOTATED_LEAST:
        raise FlowError(f"toggle rates reached {annotated} of {len(flops)} flip-flops "
                        f"({unmatched} without a register's name)")
    totals = POWER_TOTAL.findall(run.stdout)
    if len(totals) != 1:
        raise FlowError("report_power gave no single total")
    try:
        power_mw = float(totals[0][3]) * 1e3
    except ValueError:
        raise FlowError(f"report_power total {totals[0][3]!r} is not a number") from None
    return power_mw, annotated, len(flops)


def vcd_start(vcd_path):
    """Time in ps of the dump's first value, where the window opens."""
    if not vcd_path.is_file():
        raise FlowError(f"the activity run wrote no {vcd_path.name}")
    with vcd_path.open() as handle:
        for line in handle:
            if line.startswith("#"):
                return int(line[1:])
    raise FlowError(f"{vcd_path.name} holds no time")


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
    environment = dict(os.environ, NUM_CORES=str(FLOW_CORES))
    with log_path.open("w") as log:
        run = subprocess.run([str(RUN_SCRIPT), str(folder)], stdout=log, stderr=subprocess.STDOUT, env=environment)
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
        "power_default_mw": max(power.values()),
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
    if minutes is not None:
        print(f"run_minutes = {minutes:.2f}")


def main(arguments):
    # make flow: the figures of a run already made in the given folder, and its power
    if arguments[:1] == ["--read"]:
        if len(arguments) != 2:
            raise FlowError("usage: flow.py --read FOLDER")
        folder = Path(arguments[1]).resolve()
        report(folder)
        report_power(folder)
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
    report_power(folder)


def report_power(folder):
    start = time.monotonic()
    power_mw, annotated, flops = logic_power(folder)
    print(f"# routed netlist at tt with the toggle rates of a locked logic run: {annotated} of {flops} "
          f"flip-flops annotated, {(time.monotonic() - start) / 60:.2f} minutes")
    print(f"power_mw = {power_mw:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
