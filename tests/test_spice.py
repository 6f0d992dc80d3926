# ----------------------------------------------------------------------------
# test_spice.py  raw-file reader and kit cell lookup
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from boxtick import spice


def write_raw(path, names, table, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_read_raw_returns_each_vector_by_name(tmp_path):
    table = np.array([[0.0, 0.0, 1.8], [1e-9, 0.9, 1.7], [2e-9, 1.8, 1.6]])
    write_raw(tmp_path / "a.raw", ["time", "v(ref_d)", "v(fb_d)"], table)
    waves = spice.read_raw(tmp_path / "a.raw")
    assert list(waves) == ["time", "v(ref_d)", "v(fb_d)"]
    assert waves["v(ref_d)"] == pytest.approx([0.0, 0.9, 1.8])
    assert waves["v(fb_d)"] == pytest.approx([1.8, 1.7, 1.6])
    assert waves["time"][-1] == pytest.approx(2e-9)


def test_read_raw_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "text.raw")
    write_raw(tmp_path / "c.raw", ["time", "v(a)"], np.zeros((2, 2)), flags="complex")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "c.raw")


def test_kit_cells_gives_the_named_cell_and_refuses_an_unknown_one():
    text = spice.kit_cells(["sky130_fd_sc_hd__buf_2"])
    assert text.startswith(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X")
    assert text.rstrip().endswith(".ends")
    with pytest.raises(spice.SimulationError):
        spice.kit_cells(["nokit_buf_2"])


def test_measures_reads_meas_lines_and_skips_failed_ones():
    log = "fmin_mhz            =  5.812000e+02\nt1                  =  2.3e-09 targ=  2.3e-09 trig=  0\n" \
          "overlap_pct = failed\n"
    found = spice.measures(log)
    assert found["fmin_mhz"] == pytest.approx(581.2)
    assert found["t1"] == pytest.approx(2.3e-9)
    assert "overlap_pct" not in found


def test_read_wrdata_with_and_without_a_header(tmp_path):
    (tmp_path / "plain.txt").write_text(" 0.0 0.1\n 1e-9 1.7\n")
    waves = spice.read_wrdata(tmp_path / "plain.txt", ["v(out)"])
    assert waves["v(out)"] == pytest.approx([0.1, 1.7])
    (tmp_path / "named.txt").write_text("time v(out)\n 0.0 0.1\n 1e-9 1.7\n")
    assert spice.read_wrdata(tmp_path / "named.txt", ["v(out)"])["time"][-1] == pytest.approx(1e-9)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "plain.txt", ["v(a)", "v(b)"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "empty.txt", ["v(out)"])


def test_error_pattern_takes_a_dropped_device_line_as_an_error():
    dropped = "Warning: 'c.xdut.cwfm1_10fm1_10 0 xdut.2.8f ' is not a valid capacitor instance line, ignored!\n"
    clean = "Warning: Eta0 = -0.0261666 is negative.\nNote: Simulation executed from .control section\n"
    assert spice.ERROR.search(dropped)
    assert not spice.ERROR.search(clean)


def test_statistics_reads_the_rusage_lines_and_refuses_a_log_without_them():
    log = ("Total iterations = 60157\nTransient iterations = 60074\nAccepted timepoints = 11901\n"
           "Rejected timepoints = 3938\nTransient analysis time = 331.857\n"
           "Transient iterations for the last time point = 0\n")
    found = spice.statistics(log)
    assert found == {"cpu_s": pytest.approx(331.857), "accepted": 11901, "rejected": 3938, "iterations": 60074}
    with pytest.raises(spice.SimulationError):
        spice.statistics(log.replace("Accepted timepoints = 11901\n", ""))
    with pytest.raises(spice.SimulationError):
        spice.statistics(log.replace("331.857", "n/a"))
