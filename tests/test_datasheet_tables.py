# ----------------------------------------------------------------------------
# test_datasheet_tables.py  performance tables on a known run
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from tools import datasheet_tables

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"

[[spec]]
name = "range_low"
figure = "dco.fmin_mhz"
max = 600
unit = "MHz"
about = "Lowest DCO frequency"

[[spec]]
name = "residual"
figure = "dline.residual_ps"
max = 6
unit = "ps"
corners = ["ss"]
about = "Cancellation residual"

[[spec]]
name = "residual_bound"
figure = "dline.residual_ratio"
max = 1.0
about = "Residual over its bound"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 0.4
max = 1.2
unit = "MHz"
about = "Tracking-gear bandwidth"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 24
unit = "mW"
corners = ["tt"]
about = "Power"
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "range_high_cold"
figure = "dco.fmax_mhz"
min = 930
unit = "MHz"
corners = ["ss"]
at = {temp = [-40]}
about = "Highest DCO frequency, cold"
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    return tmp_path


def generate(project, values, output=None):
    output = output or project / "out.rst"
    code = datasheet_tables.main([str(values), str(output), "--config", str(project / "config.toml"),
                                  "--root", str(project), "--run", "the test run"])
    return code, output


def rows(text):
    """{row name: [cells after the name]} from the list-tables."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = found.setdefault(line[7:], [])
        elif line.startswith("     -") and current is not None:
            current.append(line[7:])
    return found


# ---------------------------------------------------------------- known answer
def test_known_run(project):
    code, output = generate(project, CASE)
    assert code == 0
    text = output.read_text()
    assert "generated" in text.splitlines()[1]
    assert "the test run" in text.splitlines()[4]

    table = rows(text)
    assert table["range_low"] == ["Lowest DCO frequency", "at most 600 MHz", "386.2", "309.1", "483.8", "schematic"]
    assert table["residual"][2:5] == ["", "1.703 to 2.623 (4 samples)", ""]
    assert table["residual_bound"][1:5] == ["at most 1", "0.6037", "0.5636", "0.8686"]
    assert table["bandwidth"][1:6] == ["0.4 to 1.2 MHz", "not measured", "not measured", "not measured", ""]
    assert table["power"][2:5] == ["9.096", "", ""]
    assert table["range_high_cold"][3] == "1028.5 at -40 C"

    titles = [line for line, under in zip(text.splitlines(), text.splitlines()[1:]) if under.startswith("---")]
    assert titles == ["Oscillator", "Cancellation path", "Loop model", "Closed loop on transistors", "Project rows"]


def test_samples_in_either_order(project):
    lines = CASE.read_text().splitlines()
    samples = [line for line in lines if line.startswith("residual,")]
    others = [line for line in lines if not line.startswith("residual,")]
    reversed_case = project / "reversed.csv"
    reversed_case.write_text("\n".join(others + samples[::-1]) + "\n")

    code, output = generate(project, reversed_case)
    assert code == 0
    assert rows(output.read_text())["residual"][3] == "1.703 to 2.623 (4 samples)"


# ---------------------------------------------------------------- bad input
def test_garbled_number_fails_and_writes_nothing(project, capsys):
    garbled = project / "garbled.csv"
    garbled.write_text(CASE.read_text().replace("2.29989", "2.2g989"))
    output = project / "out.rst"
    output.write_text("earlier tables\n")

    code, _ = generate(project, garbled, output)
    assert code != 0
    assert "2.2g989" in capsys.readouterr().err
    assert output.read_text() == "earlier tables\n"


def test_missing_files_fail(project):
    code, output = generate(project, project / "absent.csv")
    assert code != 0
    assert not output.exists()

    (project / "limits.toml").unlink()
    code, output = generate(project, CASE)
    assert code != 0
    assert not output.exists()


def test_missing_column_fails(project, capsys):
    short = project / "short.csv"
    short.write_text("\n".join(line.rsplit(",", 1)[0] for line in CASE.read_text().splitlines()) + "\n")
    code, output = generate(project, short)
    assert code != 0
    assert "netlist" in capsys.readouterr().err
    assert not output.exists()


# ---------------------------------------------------------------- project configuration
def test_project_configuration_reads(tmp_path):
    output = tmp_path / "out.rst"
    code = datasheet_tables.main([str(CASE), str(output), "--config", str(ROOT / "signoff" / "boxtick.toml"),
                                  "--root", str(ROOT)])
    assert code == 0
    table = rows(output.read_text())
    assert table["range_low"][2:5] == ["386.2", "309.1", "483.8"]
    assert table["lock"][2:5] == ["not measured"] * 3
