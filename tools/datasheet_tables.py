#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py  datasheet performance tables from a sign-off run
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import os
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")

GROUPS = {
    "dco":     "Oscillator",
    "divider": "Divider",
    "dline":   "Cancellation path",
    "model":   "Loop model",
    "loop":    "Closed loop on transistors",
    "logic":   "Logic",
    "flow":    "Logic flow",
}

CONDITION_UNITS = {"temp": "C", "vdd": "V"}


class TableError(Exception):
    pass


# ---------------------------------------------------------------- configuration
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")


def read_rows(config_path, root):
    """Corner names, and the rows of the included (locked) files and of the configuration itself."""
    config = read_toml(config_path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    corners, locked = [], []
    for include in includes:
        limits = read_toml(Path(root) / include)
        corners += [corner["name"] for corner in limits.get("corner", [])]
        locked += limits.get("spec", [])
    corners += [corner["name"] for corner in config.get("corner", [])]
    own = config.get("spec", [])

    if not corners:
        raise TableError(f"{config_path}: no [[corner]] in the configuration or its includes")
    for spec in locked + own:
        for key in ("name", "figure"):
            if key not in spec:
                raise TableError(f"{config_path}: a [[spec]] has no {key}")
    return corners, locked, own


# ---------------------------------------------------------------- values
def parse_where(text, corners):
    """(corner, conditions, sample) from a place such as 'ss', 'ss sample 3' or 'ss temp=-40'."""
    words = text.split()
    if not words or words[0] not in corners:
        raise TableError(f"place '{text}' does not start with a corner ({', '.join(corners)})")

    conditions, sample, index = [], None, 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
        elif "=" in word:
            conditions.append(tuple(word.split("=", 1)))
            index += 1
        else:
            raise TableError(f"place '{text}': cannot read '{word}'")
    return words[0], tuple(conditions), sample


def read_values(path, corners):
    """{row: {"unit": unit, "netlists": set, "places": {(corner, conditions): [(sample, value)]}}}."""
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise TableError(f"{path}: no such file")

    values = {}
    with handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path}: missing column {', '.join(missing)}")

        seen = set()
        for line, record in enumerate(reader, start=2):
            origin = f"{path}, line {line}"
            if None in record or None in record.values():
                raise TableError(f"{origin}: expected {len(reader.fieldnames)} fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{origin}: value '{record['value']}' is not a number")
            if not math.isfinite(value):
                raise TableError(f"{origin}: value '{record['value']}' is not finite")

            try:
                corner, conditions, sample = parse_where(record["where"], corners)
            except TableError as error:
                raise TableError(f"{origin}: {error}")
            key = (record["row"], record["where"].strip())
            if key in seen:
                raise TableError(f"{origin}: row {key[0]} at '{key[1]}' appears twice")
            seen.add(key)

            entry = values.setdefault(record["row"], {"unit": record["unit"], "netlists": set(), "places": {}})
            if entry["unit"] != record["unit"]:
                raise TableError(f"{origin}: row {record['row']} in '{record['unit']}' and '{entry['unit']}'")
            entry["netlists"].add(record["netlist"])
            entry["places"].setdefault((corner, conditions), []).append((sample, value))
    return values


# ---------------------------------------------------------------- formatting
def number(value):
    if value == round(value) and abs(value) < 1e6:
        return str(int(round(value)))
    decimals = max(1, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "none"


def condition_text(conditions):
    words = []
    for key, value in conditions:
        unit = CONDITION_UNITS.get(key)
        words.append(f"{value} {unit}" if unit else f"{key} {value}")
    return " at " + ", ".join(words) if words else ""


def cell(entry, corner):
    if entry is None:
        return "not measured"
    parts = []
    for (place, conditions), found in sorted(entry["places"].items()):
        if place != corner:
            continue
        numbers = [value for _, value in found]
        if len(numbers) == 1 and found[0][0] is None:
            text = number(numbers[0])
        else:
            text = f"{number(min(numbers))} to {number(max(numbers))} ({len(numbers)} samples)"
        parts.append(text + condition_text(conditions))
    return ", ".join(parts) if parts else "not measured"


def table(specs, values, corners):
    lines = [".. list-table::",
             "   :header-rows: 1",
             f"   :widths: 14 34 14 {' '.join(['12'] * len(corners))} 10",
             "",
             "   * - row",
             "     - description",
             "     - limit",
             *[f"     - {corner}" for corner in corners],
             "     - source"]
    for spec in specs:
        entry = values.get(spec["name"])
        required = spec.get("corners", corners)
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        lines += [f"   * - {name}",
                  f"     - {spec.get('about', spec['figure'])}",
                  f"     - {limit_text(spec)}"]
        lines += [f"     - {cell(entry, corner)}" if corner in required else "     -" for corner in corners]
        lines.append(f"     - {', '.join(sorted(entry['netlists'])) if entry else ''}".rstrip())
    return lines


# ---------------------------------------------------------------- document
def heading(title):
    return [title, "-" * len(title), ""]


def document(values_path, config_path, root, run, command):
    corners, locked, own = read_rows(config_path, root)
    values = read_values(values_path, corners)

    names = {spec["name"] for spec in locked + own}
    strays = sorted(set(values) - names)
    if strays:
        raise TableError(f"{values_path}: rows not in {config_path}: {', '.join(strays)}")

    for spec in locked + own:
        entry = values.get(spec["name"])
        if entry and spec.get("unit", "") != entry["unit"]:
            raise TableError(f"{values_path}: row {spec['name']} is in '{entry['unit']}', "
                             f"the configuration says '{spec.get('unit', '')}'")

    lines = [".. ----------------------------------------------------------------------------",
             ".. datasheet_performance.rst  performance tables, generated",
             ".. ----------------------------------------------------------------------------",
             f".. Generated by: {command}",
             f".. From: {run}",
             "",
             *textwrap.wrap(f"The tables below are generated from the figures of {run}. The source column "
                            "gives the netlist that signoff recorded for each figure. A row with mismatch "
                            "samples gives the least and greatest of its samples. A blank cell is a corner "
                            "that the row does not name, and a corner that it names without a figure reads "
                            "not measured.", 100, break_long_words=False, break_on_hyphens=False),
             ""]

    groups = {}
    for spec in locked:
        bench = spec["figure"].split(".", 1)[0]
        groups.setdefault(GROUPS.get(bench, bench), []).append(spec)
    for title, specs in groups.items():
        lines += heading(title)
        lines += [f"The {title[0].lower() + title[1:]} rows of the specification read as follows.", ""]
        lines += table(specs, values, corners) + [""]

    if own:
        lines += heading("Project rows")
        lines += ["The project's own rows, which hold what the corners and crossings showed, read as follows.", ""]
        lines += table(own, values, corners) + [""]
    return "\n".join(lines).rstrip() + "\n"


def write_whole(path, text):
    # Write beside the target and rename, so that a failed run never leaves half a table.
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet performance tables from a sign-off run")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("output", help="RST file to write")
    parser.add_argument("--config", default="signoff/boxtick.toml", help="sign-off configuration")
    parser.add_argument("--root", default=".", help="project root, for the configuration's include")
    parser.add_argument("--run", help="the run that wrote the values, as the tables should name it")
    options = parser.parse_args(argv)

    run = options.run or f"the sign-off run that wrote ``{options.values}`` (``signoff run {options.config}``)"
    command = shlex.join(["python3", "tools/datasheet_tables.py", *argv])
    try:
        text = document(options.values, options.config, options.root, run, command)
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    write_whole(options.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
