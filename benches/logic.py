#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  logic testbench around the model, and the reset test
# ----------------------------------------------------------------------------
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COCOTB = ROOT / "tests" / "cocotb"
sys.path.insert(0, str(COCOTB))
sys.path.insert(0, str(ROOT))

# Every case the cocotb module holds; one that leaves no result (a crash) counts as failed.
CORNERS = ("tt", "ss", "ff")
CHANNELS = ("n12", "n16_3", "n18", "near_integer")
QUIET = ("tt_n16_3", "ss_near_integer")
MONITOR_CHANNELS = ("n12", "n16_3", "n18")
FLAG_CASES = [f"monitor_flag_{channel}_{sign}_{phase}" for channel in MONITOR_CHANNELS
              for sign in ("plus", "minus") for phase in ("early", "late")]
QUIET_CASES = [f"monitor_quiet_{channel}" for channel in MONITOR_CHANNELS]
CASES = ([f"cold_start_{corner}_{channel}" for corner in CORNERS for channel in CHANNELS]
         + ["lms_converges", "calibration_fails", "reference_lost", "refused_pairs", "restart_in_fll",
            "regulator_noise", "regulator_slip", "trim_curve"]
         + [f"lock_quiet_{condition}" for condition in QUIET] + FLAG_CASES + QUIET_CASES)
# Groups of about equal run time, matched against cocotb's full test names
GROUPS = {
    "quiet":      r"\.monitor_quiet\b",
    "checks":     r"\.(calibration_fails|lms_converges|reference_lost|refused_pairs|restart_in_fll|trim_curve)\b",
    "regulator":  r"\.regulator_(noise|slip)\b",
    "locked":     r"\.(lock_quiet|monitor_flag)\b",
    "cold_start": r"\.cold_start\b",
}
STREAM_LOCK_CYCLES = 1024     # two density windows past the 512 cycles in TRACK


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- reset test
def reset_unknowns(folder, rtl):
    image = folder / "tb_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset",
                            str(ROOT / "tests" / "rtl" / "tb_reset.sv"), *map(str, rtl)],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"reset test did not build:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    return parse_reset(run.returncode, run.stdout)


def parse_reset(returncode, text):
    found = [line for line in text.splitlines() if line.startswith("reset_unknowns = ")]
    if returncode or len(found) != 1:
        raise BenchError(f"reset test gave no count:\n{text}")
    try:
        return int(found[0].split("=")[1])
    except ValueError:
        raise BenchError(f"reset test printed {found[0]!r}") from None


# ---------------------------------------------------------------- cocotb cases
def summarise(results_path, xml_path, expected):
    """{case: passed} over the expected cases; a case without a result or whose test failed is False.

    Either path may be a list, one entry for each group of cases run apart.
    """
    results_paths = results_path if isinstance(results_path, (list, tuple)) else [results_path]
    xml_paths = xml_path if isinstance(xml_path, (list, tuple)) else [xml_path]
    tests = []
    for path in xml_paths:
        if not path.is_file():
            raise BenchError(f"cocotb wrote no {path.name} in {path.parent.name}: the simulation did not run")
        try:
            tree = ElementTree.parse(path)
        except ElementTree.ParseError as error:
            raise BenchError(f"{path}: {error}") from None
        found = list(tree.iter("testcase"))
        if not found:
            raise BenchError(f"{path} lists no test")
        tests += found
    failed_tests = sum(1 for test in tests if test.find("failure") is not None or test.find("error") is not None)

    outcome = {case: False for case in expected}
    records = []
    for path in results_paths:
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            try:
                record = json.loads(line)
                records.append(record)
            except json.JSONDecodeError:
                raise BenchError(f"{path}: unreadable line {line!r}") from None
    for record in records:
        if record.get("case") in outcome:
            outcome[record["case"]] = bool(record.get("passed"))
    unknown = [record.get("case") for record in records if record.get("case") not in outcome]
    if unknown:
        raise BenchError(f"results name cases the bench does not know: {unknown}")
    return outcome, records, failed_tests


# ---------------------------------------------------------------- monitor figures
def count_figure(record, key, least):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise BenchError(f"{record.get('case')} gave {key} = {value!r}, not a count of at least {least}")
    return value


def monitor_figures(records, flag_cases=FLAG_CASES, quiet_cases=QUIET_CASES):
    """(windows until the latest flag, false flags in lock, cases that never flagged) from the cases.

    A case that left no result, or a result without its count, fails the bench.
    """
    by_case = {record.get("case"): record for record in records}
    missing = [case for case in (*flag_cases, *quiet_cases) if case not in by_case]
    if missing or not flag_cases or not quiet_cases:
        raise BenchError(f"no monitor result from {missing or 'an empty case list'}")

    windows, unflagged = [], []
    for case in flag_cases:
        record = by_case[case]
        windows.append(count_figure(record, "windows", 1))
        if count_figure(record, "flagged", 0) not in (0, 1):
            raise BenchError(f"{case} gave flagged = {record['flagged']!r}")
        if not record["flagged"]:
            unflagged.append(case)

    flags = 0
    for case in quiet_cases:
        record = by_case[case]
        raised = count_figure(record, "flags", 0)
        if raised > count_figure(record, "windows", 1):
            raise BenchError(f"{case} gave more flags than windows")
        flags += raised
    return max(windows), flags, unflagged


def run_cocotb(folder):
    """The groups of cases side by side, each built and run in a folder of its own."""
    runs = {}
    for name, pattern in GROUPS.items():
        group = folder / name
        group.mkdir(parents=True, exist_ok=True)
        for stale in (group / "results.jsonl", group / "results.xml"):
            stale.unlink(missing_ok=True)
        runs[name] = subprocess.Popen([sys.executable, str(COCOTB / "run_bench.py"), str(group), "--filter", pattern],
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for name, run in runs.items():
        output, _ = run.communicate()
        (folder / name / "cocotb.out").write_text(output)
    return summarise([folder / name / "results.jsonl" for name in GROUPS],
                     [folder / name / "results.xml" for name in GROUPS], CASES)


# ---------------------------------------------------------------- report
def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # signoff watches both files; the logic needs no SPICE from them
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        path = Path(os.environ[name])
        if not path.is_file():
            raise BenchError(f"{name} names {path}, which does not exist")
        path.read_bytes()

    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    unknowns = reset_unknowns(folder, rtl)

    cocotb_folder = folder / "cocotb"
    cocotb_folder.mkdir(parents=True, exist_ok=True)
    outcome, records, _ = run_cocotb(cocotb_folder)
    for record in records:
        text = " ".join(f"{key}={value}" for key, value in record.items() if key not in ("case", "passed"))
        print(f"# {record['case']}: {'pass' if record['passed'] else 'FAIL'} {text}")
    for case, passed in outcome.items():
        if not any(record["case"] == case for record in records):
            print(f"# {case}: FAIL no result (the test stopped before it printed one)")

    # 10^6 locked cycles: the recorded decisions resampled through the lock detector alone
    import lock_stream
    streams = []
    for condition in QUIET:
        case = f"lock_stream_{condition}"
        try:
            stream = lock_stream.run(folder / case, cocotb_folder / "locked" / f"locked_decisions_{condition}.txt")
        except lock_stream.StreamError as error:
            print(f"# {case}: FAIL {error}")
            outcome[case] = False
            continue
        passed = stream["losses"] == 0 and 0 <= stream["lock_cycle"] <= STREAM_LOCK_CYCLES
        print(f"# {case}: {'pass' if passed else 'FAIL'} " + " ".join(f"{key}={value}" for key, value in stream.items()))
        outcome[case] = passed
        streams.append(stream)

    # the filter against the model, ld by ld, over every case that reached ACQ
    filter_cycles = sum(count_figure(record, "filter_cycles", 0) for record in records if "filter_cycles" in record)
    filter_mismatches = sum(count_figure(record, "filter_mismatches", 0) for record in records
                            if "filter_mismatches" in record)
    if filter_cycles == 0:
        print("# filter_check: FAIL no ld cycle of the filter was checked against the model")
        outcome["filter_check"] = False

    excursions = [record["excursion_ps"] for record in records if "excursion_ps" in record]
    windows, false_flags, unflagged = monitor_figures(records)
    for case in unflagged:
        print(f"# {case}: no flag in the windows run, so monitor_windows is only a lower bound")
    print(f"cases = {len(outcome)}")
    print(f"failures = {sum(1 for passed in outcome.values() if not passed)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"filter_cycles = {filter_cycles}")
    print(f"filter_mismatches = {filter_mismatches}")
    print(f"monitor_windows = {windows}")
    print(f"monitor_false_flags = {false_flags}")
    if excursions:
        print(f"track_excursion_max_ps = {max(excursions):.1f}")
    if streams:
        print(f"stream_cycles = {sum(stream['stream_cycles'] for stream in streams)}")
        print(f"stream_losses = {sum(stream['losses'] for stream in streams)}")
        print(f"stream_longest_run = {max(stream['longest_run'] for stream in streams)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RuntimeError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
