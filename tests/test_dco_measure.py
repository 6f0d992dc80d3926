# ----------------------------------------------------------------------------
# test_dco_measure.py  DCO band, preset and settling measures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from boxtick import dco, measure
from boxtick.measure import MeasureError

MHZ = 1e6


def slots(*periods_by_slot, first=10e-9, slot=20e-9, offset=0.1e-9):
    """Rising edges that start offset into each slot and follow that slot's list of periods."""
    edges = []
    for number, periods in enumerate(periods_by_slot):
        start = first + number * slot + offset
        times = start + np.concatenate(([0.0], np.cumsum(periods)))
        edges.append(times[times < first + (number + 1) * slot])
    return np.concatenate(edges)


def steady(period, head=(), slot=20e-9):
    """The periods of a slot: head first, then period until the slot is full."""
    return list(head) + [period] * int(slot / period + 2)


# ---------------------------------------------------------------- window frequency
def test_window_frequency_counts_only_the_edges_inside():
    slow = np.arange(0.0, 20e-9, 1 / (600 * MHZ))
    fast = slow[-1] + np.arange(1, 40) / (900 * MHZ)
    edges = np.concatenate((slow, fast))
    assert measure.window_frequency(edges, 0.0, slow[-1]) == pytest.approx(600 * MHZ)
    assert measure.window_frequency(edges, slow[-1], fast[-1]) == pytest.approx(900 * MHZ)


def test_window_frequency_refuses_a_window_with_too_few_edges():
    edges = np.arange(20) * 1e-9
    with pytest.raises(MeasureError):
        measure.window_frequency(edges, 2.5e-9, 4.5e-9, fewest=3)
    with pytest.raises(MeasureError):
        measure.window_frequency(edges, 30e-9, 40e-9)
    with pytest.raises(MeasureError):
        measure.window_frequency(edges, 2.5e-9, 3.5e-9, fewest=1)


# ---------------------------------------------------------------- step settling
def test_step_settling_up_and_down_with_overshoot():
    edges = slots(steady(1.25e-9),
                  steady(1.30e-9, head=[1.31e-9, 1.29e-9, 1.302e-9]),
                  steady(1.25e-9, head=[1.24e-9]))
    (rise_settle, rise_over), (fall_settle, fall_over) = measure.step_settling(edges, [10e-9, 30e-9, 50e-9], 20e-9)
    assert rise_settle == pytest.approx(0.1e-9 + 1.31e-9 + 1.29e-9)
    assert rise_over == pytest.approx(0.2)
    assert fall_settle == pytest.approx(0.1e-9 + 1.24e-9)
    assert fall_over == pytest.approx(0.2)


def test_step_settling_ends_at_the_last_late_period():
    edges = slots(steady(1.25e-9), steady(1.30e-9, head=[1.35e-9, 1.30e-9, 1.30e-9, 1.308e-9]))
    [(settle, overshoot)] = measure.step_settling(edges, [10e-9, 30e-9], 20e-9)
    assert settle == pytest.approx(0.1e-9 + 1.35e-9 + 2 * 1.30e-9 + 1.308e-9)
    assert overshoot == pytest.approx(1.0)


def test_step_settling_of_a_clean_step_is_zero():
    edges = slots(steady(1.30e-9), steady(1.25e-9))
    [(settle, overshoot)] = measure.step_settling(edges, [10e-9, 30e-9], 20e-9)
    assert settle == 0.0
    assert overshoot == pytest.approx(0.0, abs=1e-9)


def test_step_settling_floor_holds_for_a_tiny_step():
    edges = slots(steady(1.25e-9), steady(1.2502e-9, head=[1.25025e-9]))
    [(settle, _)] = measure.step_settling(edges, [10e-9, 30e-9], 20e-9)
    assert settle == 0.0
    edges = slots(steady(1.25e-9), steady(1.2502e-9, head=[1.2504e-9]))
    [(settle, _)] = measure.step_settling(edges, [10e-9, 30e-9], 20e-9)
    assert settle == pytest.approx(0.1e-9 + 1.2504e-9)


def test_step_settling_refuses_a_stopped_ring_and_a_step_without_effect():
    edges = slots(steady(1.25e-9), [1.25e-9] * 4)
    with pytest.raises(MeasureError):
        measure.step_settling(edges, [10e-9, 30e-9], 20e-9)
    edges = slots(steady(1.25e-9), steady(1.25001e-9))
    with pytest.raises(MeasureError):
        measure.step_settling(edges, [10e-9, 30e-9], 20e-9)


# ---------------------------------------------------------------- band figures
LOW_A  = np.array([1000, 900, 800, 700]) * MHZ
HIGH_A = np.array([1300, 1150, 1000, 870]) * MHZ
LOW_B  = np.array([1000, 900, 800, 700]) * MHZ
HIGH_B = np.array([1300, 1060, 1000, 880]) * MHZ


def test_band_figures_of_four_bands():
    figures = dco.band_figures(LOW_A, HIGH_A)
    assert figures["fmin_mhz"] == pytest.approx(700)
    assert figures["fmax_mhz"] == pytest.approx(1300)
    assert figures["overlap_pct"] == pytest.approx(35.0)
    assert figures["fine_range_pct"] == pytest.approx(170 / 7)
    assert figures["band_step_max_pct"] == pytest.approx(15.0)
    assert figures["band_step_min_pct"] == pytest.approx(15 / 1.15)


def test_band_figures_find_the_worst_band_at_either_end():
    figures = dco.band_figures(LOW_B, HIGH_B)
    assert figures["overlap_pct"] == pytest.approx(20.0)
    assert figures["band_step_max_pct"] == pytest.approx(24 / 1.06)
    assert figures["band_step_min_pct"] == pytest.approx(12.5)


def test_band_figures_refuse_a_bank_that_is_not_monotonic():
    with pytest.raises(MeasureError):
        dco.band_figures(LOW_A[::-1], HIGH_A[::-1])
    with pytest.raises(MeasureError):
        dco.band_figures(LOW_A[[0, 2, 1, 3]], HIGH_A[[0, 2, 1, 3]])


def test_band_figures_refuse_garbled_sweeps():
    with pytest.raises(MeasureError):
        dco.band_figures(LOW_A, HIGH_A[:3])
    with pytest.raises(MeasureError):
        dco.band_figures(LOW_A[:1], HIGH_A[:1])
    with pytest.raises(MeasureError):
        dco.band_figures(np.where(LOW_A == 800 * MHZ, np.nan, LOW_A), HIGH_A)
    with pytest.raises(MeasureError):
        dco.band_figures(HIGH_A, LOW_A)


def test_fine_step_in_ppm_per_code():
    assert dco.fine_step_ppm(800 * MHZ, 800 * MHZ * (1 + 128 * 176e-6), 128) == pytest.approx(176.0)
    with pytest.raises(MeasureError):
        dco.fine_step_ppm(800 * MHZ * (1 + 128 * 176e-6), 800 * MHZ, 128)
    with pytest.raises(MeasureError):
        dco.fine_step_ppm(800 * MHZ, 801 * MHZ, 0)


# ---------------------------------------------------------------- presets
def test_fine_code_is_log_linear_between_the_ends():
    assert dco.fine_code(700 * MHZ, 700 * MHZ, 900 * MHZ) == pytest.approx(0.0, abs=1e-9)
    assert dco.fine_code(900 * MHZ, 700 * MHZ, 900 * MHZ) == pytest.approx(1023.0)
    assert dco.fine_code(np.sqrt(700 * 900) * MHZ, 700 * MHZ, 900 * MHZ) == pytest.approx(511.5)
    assert dco.fine_code(700 * MHZ * (9 / 7) ** 0.25, 700 * MHZ, 900 * MHZ) == pytest.approx(255.75)


def test_fine_code_refuses_a_range_that_does_not_rise():
    with pytest.raises(MeasureError):
        dco.fine_code(800 * MHZ, 900 * MHZ, 700 * MHZ)
    with pytest.raises(MeasureError):
        dco.fine_code(800 * MHZ, 0.0, 900 * MHZ)


def test_choose_band_takes_the_band_nearer_mid_code_in_either_order():
    low, high = np.array([700, 600]) * MHZ, np.array([900, 780]) * MHZ
    assert dco.choose_band(760 * MHZ, low, high) == 0
    assert dco.choose_band(760 * MHZ, low[::-1], high[::-1]) == 1
    assert dco.choose_band(720 * MHZ, low, high) == 1
    assert dco.choose_band(720 * MHZ, low[::-1], high[::-1]) == 0
    assert dco.choose_band(650 * MHZ, low, high) == 1


def test_choose_band_refuses_a_target_outside_every_band():
    low, high = np.array([700, 600]) * MHZ, np.array([900, 780]) * MHZ
    with pytest.raises(MeasureError):
        dco.choose_band(950 * MHZ, low, high)
    with pytest.raises(MeasureError):
        dco.choose_band(760 * MHZ, low, high[:1])
    with pytest.raises(MeasureError):
        dco.choose_band(760 * MHZ, [], [])


def test_envelope_interpolates_period_across_the_bands():
    bounds = dco.envelope([1000 * MHZ, 1300 * MHZ, 400 * MHZ, 500 * MHZ])
    assert len(bounds) == dco.BANDS
    assert bounds[0] == pytest.approx((1000 * MHZ * (1 - dco.MARGIN), 1300 * MHZ * (1 + dco.MARGIN)))
    assert bounds[63] == pytest.approx((400 * MHZ * (1 - dco.MARGIN), 500 * MHZ * (1 + dco.MARGIN)))
    third_low = 1 / (2 / 3 / (1000 * MHZ) + 1 / 3 / (400 * MHZ))
    third_high = 1 / (2 / 3 / (1300 * MHZ) + 1 / 3 / (500 * MHZ))
    assert third_low == pytest.approx(2000 / 3 * MHZ)
    assert bounds[21] == pytest.approx((third_low * (1 - dco.MARGIN), third_high * (1 + dco.MARGIN)))


def test_envelope_refuses_a_garbled_probe():
    with pytest.raises(MeasureError):
        dco.envelope([1000 * MHZ, 1300 * MHZ, 400 * MHZ])
    with pytest.raises(MeasureError):
        dco.envelope([1000 * MHZ, 1300 * MHZ, 0.0, 500 * MHZ])
    with pytest.raises(MeasureError):
        dco.envelope([1300 * MHZ, 1000 * MHZ, 400 * MHZ, 500 * MHZ])


# ---------------------------------------------------------------- DAC steps
CODES = np.arange(dco.FINE_MAX + 1, dtype=float)


def test_carry_codes_hold_both_sides_of_every_carry():
    codes = dco.carry_codes()
    assert codes[:4] == [0, 15, 16, 31]
    assert codes[-2:] == [1008, 1023]
    assert len(codes) == 2 * 63 + 2


def test_carry_steps_of_a_ramp_with_unit_carries():
    level = CODES + 2.0 * np.floor(CODES / 64)
    steps = dco.carry_steps(CODES, level)
    assert sorted(steps) == list(range(16, 1024, 16))
    assert steps[64] == pytest.approx(3 * 63 / 65)
    assert steps[80] == pytest.approx(1 / ((level[111] - level[48]) / 63))
    codes = dco.carry_codes()
    assert dco.carry_steps(codes, level[codes]) == pytest.approx(steps)


def test_carry_steps_find_a_falling_carry_in_either_half():
    for bad in (128, 832):
        level = CODES.copy()
        level[bad:] -= 1.5
        steps = dco.carry_steps(CODES, level)
        assert min(steps, key=steps.get) == bad
        assert steps[bad] < 0


def test_carry_steps_refuse_garbled_sweeps():
    with pytest.raises(MeasureError):
        dco.carry_steps(CODES[:-1], CODES[:-1])
    with pytest.raises(MeasureError):
        dco.carry_steps(CODES, CODES[:-1])
    with pytest.raises(MeasureError):
        dco.carry_steps(CODES, np.where(CODES == 300, np.nan, CODES))
    with pytest.raises(MeasureError):
        dco.carry_steps(CODES, CODES[::-1])


# ---------------------------------------------------------------- sweep deck
WHERE = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}


def test_sweep_deck_measures_once_inside_the_control_block():
    text = dco.deck(WHERE, [(0, 0), (0, 1023)], np.array([5e-9, 35e-9]), 20e-12)
    lines = [line.strip() for line in text.splitlines()]
    assert not [line for line in lines if line.lower().startswith(".meas")]
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert control.index("run") < control.index(next(line for line in control if line.startswith("meas tran idd_dco")))
    assert sum(line.startswith("meas tran") for line in control) == 2
    assert f"wrdata out.txt v({dco.RING_NODE})" in control


def test_supply_currents_from_a_log():
    log = ("idd_dco             =  -2.041848e-03 from=  1.000000e-08 to=  8.750000e-08\n"
           "idd_bias            =  -6.219536e-05 from=  1.000000e-08 to=  8.750000e-08\n")
    assert dco.supply_currents(log) == pytest.approx({"idd_dco": 2.041848e-3, "idd_bias": 6.219536e-5})
    with pytest.raises(MeasureError):
        dco.supply_currents(log.splitlines()[0])
    with pytest.raises(MeasureError):
        dco.supply_currents(log + " meas tran idd_bias avg i(Vddb) from=1e-08 to=8.75e-08 failed!\n")


def test_sweep_order_has_every_band_at_both_ends_and_one_fine_change():
    from benches import dco as bench
    codes = bench.sweep_codes()
    assert sorted(codes) == sorted((band, fine) for band in range(dco.BANDS) for fine in (0, dco.FINE_MAX))
    waits = dco.settles(codes, dco.SETTLE)
    assert list(waits).count(dco.FINE_CHANGE_SETTLE) == 1
    assert list(waits).count(dco.SMALL_SETTLE) == 96
    assert list(waits).count(dco.SETTLE) == 31
    assert codes[0] == (0, 0) and codes[-1] == (0, dco.FINE_MAX)


def test_settles_follow_the_code_change():
    codes = [(14, 0), (15, 0), (16, 0), (18, 0), (18, 1023), (19, 1023), (12, 1023)]
    waits = dco.settles(codes, 2.5e-9)
    assert list(waits) == pytest.approx([2.5e-9, dco.SMALL_SETTLE, 2.5e-9, dco.SMALL_SETTLE,
                                         dco.FINE_CHANGE_SETTLE, dco.SMALL_SETTLE, 2.5e-9])
    assert list(dco.settles(codes, 0.5e-9))[:3] == pytest.approx([0.5e-9, 0.5e-9, 0.5e-9])
