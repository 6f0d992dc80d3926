# ----------------------------------------------------------------------------
# test_logic_bench.py  the logic bench's case count from its reports
# ----------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ["first", "second", "third"]


def write(folder, records, failed=(), xml=True):
    (folder / "results.jsonl").write_text("".join(json.dumps(record) + "\n" for record in records))
    if xml:
        tests = "".join(f'<testcase name="{name}">' + ("<failure/>" if name in failed else "") + "</testcase>"
                        for name in CASES)
        (folder / "results.xml").write_text(f"<testsuites><testsuite>{tests}</testsuite></testsuites>")
    return folder / "results.jsonl", folder / "results.xml"


def test_every_case_passed(tmp_path):
    paths = write(tmp_path, [{"case": name, "passed": True} for name in CASES])
    outcome, _, failed = logic.summarise(*paths, CASES)
    assert all(outcome.values()) and failed == 0


def test_failed_and_missing_cases_count(tmp_path):
    paths = write(tmp_path, [{"case": "first", "passed": True}, {"case": "second", "passed": False}],
                  failed=("second", "third"))
    outcome, _, failed = logic.summarise(*paths, CASES)
    assert outcome == {"first": True, "second": False, "third": False}
    assert failed == 2


def test_no_report_fails(tmp_path):
    paths = write(tmp_path, [{"case": "first", "passed": True}], xml=False)
    with pytest.raises(logic.BenchError):
        logic.summarise(*paths, CASES)


def test_garbled_reports_fail(tmp_path):
    results, xml = write(tmp_path, [{"case": "first", "passed": True}])
    xml.write_text("<testsuites><testsuite>")
    with pytest.raises(logic.BenchError):
        logic.summarise(results, xml, CASES)
    results, xml = write(tmp_path, [{"case": "first", "passed": True}])
    results.write_text('{"case": "first", "pass')
    with pytest.raises(logic.BenchError):
        logic.summarise(results, xml, CASES)


def test_unknown_case_fails(tmp_path):
    paths = write(tmp_path, [{"case": "fourth", "passed": True}])
    with pytest.raises(logic.BenchError):
        logic.summarise(*paths, CASES)


def test_groups_run_apart_add_up_and_a_group_without_its_report_fails(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    paths = [write(first, [{"case": "first", "passed": True}]),
             write(second, [{"case": "second", "passed": True}, {"case": "third", "passed": False}], failed=("third",))]
    outcome, records, failed = logic.summarise([path[0] for path in paths], [path[1] for path in paths], CASES)
    assert outcome == {"first": True, "second": True, "third": False}
    assert len(records) == 3 and failed == 1

    (second / "results.xml").unlink()
    with pytest.raises(logic.BenchError):
        logic.summarise([path[0] for path in paths], [path[1] for path in paths], CASES)
