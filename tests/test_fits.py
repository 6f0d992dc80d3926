# ----------------------------------------------------------------------------
# test_fits.py  fit arithmetic on known answers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from boxtick import fits
from boxtick.measure import MeasureError

GAIN = 176e-6


def table(codes, base=700e6, gain=GAIN):
    return [base * math.exp(gain * code) for code in codes]


# ---------------------------------------------------------------- channel word
def test_channel_word_lands_on_the_target():
    codes = [0, 256, 480, 496, 512, 528, 544, 768, 1023]
    target = 700e6 * math.exp(GAIN * 500.25)
    word, slope = fits.channel_word(codes, table(codes), target)
    assert word == round(500.25 * 32)
    assert slope == pytest.approx(GAIN * 1e6, rel=1e-6)


def test_channel_word_catches_a_doubled_gain():
    codes = [0, 256, 480, 496, 512, 528, 544, 768, 1023]
    target = 700e6 * math.exp(GAIN * 500.25)
    word, slope = fits.channel_word(codes, table(codes, gain=2 * GAIN), target)
    assert slope == pytest.approx(2 * GAIN * 1e6, rel=1e-6)
    assert word == pytest.approx(250.125 * 32, abs=1)


def test_channel_word_refuses_a_target_outside_and_a_falling_table():
    codes = [0, 512, 1023]
    with pytest.raises(MeasureError):
        fits.channel_word(codes, table(codes), 600e6)
    with pytest.raises(MeasureError):
        fits.channel_word(codes, table(codes)[::-1], 800e6)
    with pytest.raises(MeasureError):
        fits.channel_word([512, 0, 1023], table([512, 0, 1023]), 800e6)
    with pytest.raises(MeasureError):
        fits.channel_word([0], table([0]), 700e6)


# ---------------------------------------------------------------- table for the behavioural DCO
def test_dco_table_follows_the_samples_and_extends_past_them():
    codes = [16, 256, 512, 768, 1000]
    found = fits.dco_table({"fine_codes": codes, "fine_hz": table(codes)})
    assert found.shape == (1024,)
    assert found == pytest.approx(table(range(1024)), rel=1e-9)


def test_dco_table_refuses_a_garbled_fit():
    with pytest.raises(MeasureError):
        fits.dco_table({"fine_codes": [0, 512, 1023], "fine_hz": [800e6, 790e6, 810e6]})
    with pytest.raises(MeasureError):
        fits.dco_table({"fine_codes": [0], "fine_hz": [800e6]})


# ---------------------------------------------------------------- netlist and noise estimates
NETLIST = """* two cells
.subckt cancel_element vdd vss in out n1 vn
+ cc2 cc1
XMP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Cw1  n1 vss 1.2f
Cw2  out vss 1.6f
Cw3  vss out 0.4f
.ends cancel_element
"""


def test_netlist_ports_and_wire_loads(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert fits.subckt_ports(path, "cancel_element")[-2:] == ["cc2", "cc1"]
    assert fits.wire_capacitance(path, "cancel_element", "out") == pytest.approx(2.0e-15)
    assert fits.wire_capacitance(path, "cancel_element", "n1") == pytest.approx(1.2e-15)
    with pytest.raises(fits.FitError):
        fits.wire_capacitance(path, "cancel_element", "in")
    with pytest.raises(fits.FitError):
        fits.subckt_ports(path, "dco")


def test_spice_numbers():
    assert fits.spice_number("1.6f") == pytest.approx(1.6e-15)
    assert fits.spice_number("25p") == pytest.approx(25e-12)
    assert fits.spice_number("3") == pytest.approx(3.0)
    with pytest.raises(fits.FitError):
        fits.spice_number("1.6 fF")


def test_thermal_jitter_of_a_known_node():
    # kT/C on 1 fF at 300 K is 2.035 mV, over 1 V/ns
    assert fits.thermal_jitter(1e-15, 1e9, 26.85) == pytest.approx(2.035e-12, rel=1e-3)
    assert fits.thermal_jitter(4e-15, 1e9, 26.85) == pytest.approx(2.035e-12 / 2, rel=1e-3)
    assert fits.thermal_jitter(1e-15, 2e9, 26.85) == pytest.approx(2.035e-12 / 2, rel=1e-3)
    with pytest.raises(MeasureError):
        fits.thermal_jitter(0.0, 1e9, 27)
    with pytest.raises(MeasureError):
        fits.thermal_jitter(1e-15, -1e9, 27)


def test_call_with_passes_only_accepted_keywords():
    def calibrate(where, period_s, folder):
        return where, period_s, folder
    assert fits.call_with(calibrate, where=1, period=2, period_s=3, folder=4, log=5) == (1, 3, 4)
    assert np.isfinite(fits.BOLTZMANN)


def test_tap_delay_adds_the_tap_to_the_path_of_tap_zero():
    found = {"tap_f_s": [1.0e-10 + 8e-11 * tap for tap in range(23)],
             "tap_r_s": [2e-10 + 7e-11 * tap for tap in range(8)],
             "fb_path_s": 6e-10, "ref_path_s": 4e-10}
    assert fits.tap_delay(found, "fb", 0) == pytest.approx(6e-10)
    assert fits.tap_delay(found, "fb", 22) == pytest.approx(6e-10 + 22 * 8e-11)
    assert fits.tap_delay(found, "ref", 7) == pytest.approx(4e-10 + 7 * 7e-11)
    with pytest.raises(fits.FitError):
        fits.tap_delay(found, "ref", 8)
    with pytest.raises(fits.FitError):
        fits.tap_delay(found, "fb", -1)


def dense_edges(response, rates=(790e6, 795e6, 799e6)):
    """Edges of a DCO whose rate follows response(t) after each code change of the dense run."""
    begins = np.array([fits.FINE_START - fits.FINE_SETTLE, 81e-9, 122e-9])
    ends = np.append(begins[1:], 163e-9)
    changes = begins[1:] + fits.CODE_RAMP / 2
    times = np.linspace(0, 163e-9, 400001)
    rate = np.full(times.size, rates[0])
    for change, old, new in zip(changes, rates, rates[1:]):
        after = times >= change
        rate[after] += (new - old) * response(times[after] - change)
    counts = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(times))])
    return np.interp(np.arange(1, int(counts[-1])), counts, times), begins, ends


def test_fine_settling_gives_the_time_constant_of_a_first_order_dac():
    edges, begins, ends = dense_edges(lambda t: 1 - np.exp(-t / 2e-9))
    assert fits.fine_settling(edges, begins, ends) == pytest.approx(2e-9, rel=0.02)


def test_fine_settling_holds_an_overshooting_dac_as_no_delay():
    edges, begins, ends = dense_edges(lambda t: 1 + 0.5 * np.exp(-t / 3e-9))
    assert fits.fine_settling(edges, begins, ends) == 0.0
