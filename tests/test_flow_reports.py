# ----------------------------------------------------------------------------
# test_flow_reports.py  parsing of the stock flow's reports
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def reverse_paths(text):
    """The same report with the paths of each section in the opposite order."""
    rule = "=" * 74 + "\n"
    sections = []
    for part in text.split(rule):
        head, *paths = part.split("Startpoint:")
        sections.append(head + "".join("Startpoint:" + path for path in reversed(paths)))
    return rule.join(sections)


# ---------------------------------------------------------------- timing
def test_setup_is_worst_max_path():
    assert flow.worst_slack(case("flow_finish.txt"), "max") == pytest.approx(-1.50)


def test_hold_is_worst_min_path():
    assert flow.worst_slack(case("flow_finish.txt"), "min") == pytest.approx(0.07)


def test_worst_does_not_depend_on_path_order():
    text = case("flow_finish.txt")
    assert flow.worst_slack(text, "max") == flow.worst_slack(reverse_paths(text), "max")
    assert flow.worst_slack(text, "min") == flow.worst_slack(reverse_paths(text), "min")


def test_unconstrained_section_is_ignored():
    text = case("flow_finish.txt").replace("-9.99", "-99.99")
    assert flow.worst_slack(text, "max") == pytest.approx(-1.50)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_garbled.txt"), "max")


def test_missing_section_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_garbled.txt"), "min")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("", "max")


# ---------------------------------------------------------------- power
def test_power_by_corner():
    power = flow.power_by_corner(case("flow_finish.txt"))
    assert power == {"slow": pytest.approx(1.20), "fast": pytest.approx(2.50)}


def test_power_without_total_fails():
    text = case("flow_finish.txt").replace("Total                  1.50e-03", "Sum 1.50e-03")
    with pytest.raises(flow.FlowError):
        flow.power_by_corner(text)


# ---------------------------------------------------------------- routing
def test_route_counts_take_the_last_iteration():
    log = case("flow_route_log.txt")
    assert flow.route_count(log) == 2
    assert flow.antenna_nets(log) == 1


def test_drc_report_entries():
    assert flow.drc_entries(case("flow_route_drc.txt")) == 2
    assert flow.drc_entries("") == 0


def test_route_violations_sum_agree():
    drc, antenna, unrouted = flow.route_violations(case("flow_route_log.txt"), case("flow_route_drc.txt"))
    assert (drc, antenna, unrouted) == (2, 1, 0)


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_log.txt"), "")


def test_unrouted_nets_are_counted():
    assert flow.unrouted_nets(case("flow_route_unrouted.txt")) == 2


def test_unrouted_without_names_fails():
    with pytest.raises(flow.FlowError):
        flow.unrouted_nets("Error: Design has unrouted nets.\n")


def test_route_log_without_counts_fails():
    with pytest.raises(flow.FlowError):
        flow.route_count(case("flow_garbled.txt"))
    with pytest.raises(flow.FlowError):
        flow.antenna_nets(case("flow_garbled.txt"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_entries(case("flow_garbled.txt"))


# ---------------------------------------------------------------- cells
def test_cell_count_leaves_out_fill_and_tap():
    assert flow.cell_count(case("flow_cells.txt")) == 18368 - 2210 - 3045


def test_cell_report_without_total_fails():
    text = "\n".join(line for line in case("flow_cells.txt").splitlines() if "Total" not in line)
    with pytest.raises(flow.FlowError):
        flow.cell_count(text)
    with pytest.raises(flow.FlowError):
        flow.cell_count(case("flow_garbled.txt"))


# ---------------------------------------------------------------- files
def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_figures_from_a_run_folder(tmp_path):
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(case("flow_finish.txt"))
    (reports / "5_route_drc.rpt").write_text(case("flow_route_drc.txt"))
    (logs / "5_2_route.log").write_text(case("flow_route_log.txt"))
    (logs / "6_report.log").write_text(case("flow_cells.txt"))

    result = flow.figures(tmp_path)
    assert result["setup_slack_ns"] == pytest.approx(-1.50)
    assert result["hold_slack_ns"] == pytest.approx(0.07)
    assert result["violations"] == 3
    assert result["power_default_mw"] == pytest.approx(2.50)
    assert result["cells"] == 13113

    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


# ---------------------------------------------------------------- activity
# A clock of 10 ns period (toggles every 5 ns), a 4-bit count that steps every 20 ns, and a flag
# high for the last quarter of a 100 ns window that opens at 1,000 ns.
def activity_dump(tmp_path, end_ps=101_000_000 // 1000 * 1000, garble=False):
    lines = ["$timescale 1ps $end", "$scope module boxtick_top $end", "$var wire 1 ! clk_ld_i $end",
             "$scope module u_loop $end", "$var reg 4 \" count_q [3:0] $end",
             "$var reg 1 # flag_q $end" if not garble else "$var reg flag_q $end",
             "$upscope $end", "$upscope $end", "$enddefinitions $end"]
    start = 1_000_000
    lines += [f"#{start}", "$dumpvars", "0!", "b0 \"", "0#", "$end"]
    time, clock, count = start, 0, 0
    while time + 5_000 <= end_ps:
        time += 5_000
        clock ^= 1
        lines += [f"#{time}", f"{clock}!"]
        if (time - start) % 20_000 == 0:
            count = (count + 1) % 16
            lines.append(f"b{count:b} \"")
        if time == start + 75_000:
            lines.append("1#")
    path = tmp_path / "power.vcd"
    path.write_text("\n".join(lines) + "\n")
    return path, start


def test_toggle_rates_count_each_bit(tmp_path):
    path, start = activity_dump(tmp_path, end_ps=1_110_000)
    rates = flow.toggle_rates(path, start, 100_000)
    assert rates[("clk_ld_i", None)][0] == 19
    assert rates[("clk_ld_i", None)][1] == pytest.approx(0.5, abs=0.05)
    # the count steps 4 times in 100 ns (at 20, 40, 60 and 80 ns): bit 0 toggles at each step
    assert [rates[("u_loop.count_q", bit)][0] for bit in range(4)] == [4, 2, 1, 0]
    assert rates[("u_loop.flag_q", None)] == (1, pytest.approx(0.25))


def test_toggle_rates_fail_on_a_short_dump(tmp_path):
    path, start = activity_dump(tmp_path, end_ps=1_050_000)
    with pytest.raises(flow.FlowError):
        flow.toggle_rates(path, start, 100_000)


def test_toggle_rates_fail_on_a_garbled_dump(tmp_path):
    path, start = activity_dump(tmp_path, end_ps=1_110_000, garble=True)
    with pytest.raises(flow.FlowError):
        flow.toggle_rates(path, start, 100_000)


def test_toggle_rates_fail_without_a_dump(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.toggle_rates(tmp_path / "power.vcd", 0, 100_000)


def test_flop_names_keep_the_register_bit():
    netlist = ("  sky130_fd_sc_hd__dfrtp_1 \\u_band.band_o[3]$_DFFE_PN0P_  (\n"
               "  sky130_fd_sc_hd__dfxtp_2 \\u_lock.lock_q$_DFF_P_  (\n"
               "  sky130_fd_sc_hd__nand2_1 _123_ (\n"
               "  sky130_fd_sc_hd__dfxtp_1 _456_ (\n")
    flops = flow.flop_names(netlist)
    assert flops == {"u_band.band_o[3]$_DFFE_PN0P_": ("u_band.band_o", 3),
                     "u_lock.lock_q$_DFF_P_": ("u_lock.lock_q", None), "_456_": None}
    with pytest.raises(flow.FlowError):
        flow.flop_names("  sky130_fd_sc_hd__nand2_1 _123_ (\n")


def test_power_script_needs_the_routed_design(tmp_path):
    rates = {("clk_ref_i", None): (1000, 0.5)}
    with pytest.raises(flow.FlowError):
        flow.power_script(tmp_path, rates, {"u_lock.lock_q$_DFF_P_": ("u_lock.lock_q", None)}, 10_000_000)
