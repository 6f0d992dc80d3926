# ----------------------------------------------------------------------------
# spice.py  ngspice runs for the command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np

# A device line that ngspice drops with only a warning counts as an error.
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"is not a valid \w+ instance line", re.M)


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------- signoff environment
def corner():
    """The corner that signoff runs this command at, from its environment."""
    try:
        return {
            "name":    os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd":     float(os.environ["SIGNOFF_VDD"]),
            "temp":    float(os.environ["SIGNOFF_TEMP"]),
            "seed":    os.environ.get("SIGNOFF_SEED", ""),
            "header":  Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder":  Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def preamble(where):
    """The lines that load the corner's models and the bench's cells."""
    return f'.include "{where["header"]}"\n.include "{where["netlist"]}"\n'


# Options of every transient deck (doc/notes/bench-run-time.rst). At ff the bias cell's operating
# point defeats plain Newton and both gmin stepping methods, and source stepping finds it:
# gminsteps=0 goes there at once (45 s in place of 150 s on the loop's deck). Where plain Newton
# converges (tt, ss) nothing changes. KLU is left to the decks that choose it, because it breaks
# .noise.
TRAN_OPTIONS = ".option gminsteps=0"


# ---------------------------------------------------------------- runs
def run(deck, folder, name, raw=False):
    """Write the deck as NAME.sp in the folder, run ngspice in batch mode, and return its log.

    With raw set, the saved vectors go to NAME.raw (binary), for read_raw. The bench's own time
    limit (its minutes in the sign-off configuration) is the only one.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
    command = ["ngspice", "-b", *(["-r", f"{name}.raw"] if raw else []), path.name]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [match.group(0) for match in ERROR.finditer(log)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: ngspice exit {done.returncode}; {bad[:2]}")
    return log


STATISTICS = (("cpu_s",      "Transient analysis time"),
              ("accepted",   "Accepted timepoints"),
              ("rejected",   "Rejected timepoints"),
              ("iterations", "Transient iterations"))


def statistics(log):
    """{name: value} of the transient's time and counts, from the lines of 'rusage all' after a run."""
    found = {}
    for name, label in STATISTICS:
        match = re.search(rf"(?m)^{label} = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$", log)
        if not match:
            raise SimulationError(f"the log has no line '{label} = ...': 'rusage all' did not run")
        found[name] = float(match[1])
    return found


def measures(log):
    """{name: value} of the 'name = number' lines that meas and print write. A failed measure is absent."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found[name.lower()] = float(value)
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+]?\d\S*)\s+(?:at|from|targ)", log):
        found[name.lower()] = float(value)
    return found


def read_wrdata(path, names):
    """Columns of a file written by 'wrdata' with wr_singlescale set: time, then one column for each name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as stream:
        first = stream.readline().split()
    if not first:
        raise SimulationError(f"{path} is empty")
    table = np.loadtxt(path, skiprows=0 if first[0][0] in "0123456789+-." else 1, ndmin=2)
    if table.shape[1] != len(names) + 1:
        raise SimulationError(f"{path} has {table.shape[1]} columns, not {len(names) + 1}")
    return {"time": table[:, 0], **{name: table[:, index + 1] for index, name in enumerate(names)}}


def read_raw(path):
    """Vectors of an ngspice binary raw file (real data, one plot), by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    if "complex" in re.search(r"Flags:\s*(.*)", header)[1]:
        raise SimulationError(f"{path} holds complex data")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[1])[:count]
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    points = min(points, body.size // count)
    table = body[:points * count].reshape(points, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_cells(names):
    """The subcircuits of the named sky130_fd_sc_hd cells, as deck text."""
    if not KIT_CELLS.is_file():
        raise SimulationError(f"{KIT_CELLS} is missing")
    text = KIT_CELLS.read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {re.escape(name)} .*?^\.ends", text)
        if not match:
            raise SimulationError(f"the kit has no cell {name}")
        found.append(match[0])
    return "\n".join(found) + "\n"
