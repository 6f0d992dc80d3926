# ----------------------------------------------------------------------------
# test_divider_measure.py  divider counts, strobes and prescaler states
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import divider
from boxtick import measure
from boxtick.measure import MeasureError

VDD       = 1.8
PERIOD    = 0.85e-9      # input period, near the DCO's fastest code at tt
SAMPLE    = 5e-12
RAMP      = 20e-12
RELEASE   = 12.6e-9      # rst crosses mid-supply half a period from the input edges
DIV_DELAY = 145e-12
LD_DELAY  = 4.3          # input periods
PH_DELAY  = 120e-12


def trace(time, changes, start=0):
    """A logic trace that starts at start and ramps to each (when, level) of changes in turn."""
    points, values, level = [time[0]], [start], start
    for when, new in changes:
        points += [when, when + RAMP]
        values += [level, new]
        level = new
    points.append(time[-1])
    values.append(level)
    return VDD * np.interp(time, points, values)


def pulses(time, rises, width):
    return trace(time, [(when, level) for rise in rises for when, level in ((rise, 1), (rise + width, 0))])


def johnson(count, stages=8):
    """States of a Johnson counter after each of count clock edges, counted from zero."""
    steps = np.arange(1, count + 1)[:, None] - np.arange(stages)[None, :]
    return (np.mod(steps - 1, 2 * stages) < stages).astype(int) * (steps > 0)


def divider_waves(lengths, states=None, cleared=True, ld_skip=(), ld_extra=()):
    """Waves of a divider run: input from 2 ns, rst released at RELEASE, div first at the second edge after it."""
    count = 2 + sum(lengths) + 10
    ahead = int((RELEASE - 2e-9) / PERIOD) + 1
    inputs = 2e-9 + PERIOD * np.arange(ahead + count)
    time = np.arange(0.0, inputs[-1] + 2 * PERIOD, SAMPLE)
    after = inputs[ahead:]

    div = after[1 + np.concatenate(([0], np.cumsum(lengths)))] + DIV_DELAY
    ld = [rise + LD_DELAY * PERIOD for number, rise in enumerate(div) if number not in ld_skip]
    ld = sorted(ld + [div[number] + 8 * PERIOD for number in ld_extra])

    states = johnson(count) if states is None else states
    waves = {"time": time,
             "in": pulses(time, inputs, PERIOD / 2),
             "div": pulses(time, div, 4 * PERIOD),
             "ld": pulses(time, ld, PERIOD),
             "rst_mmd": trace(time, [(RELEASE, 0)], start=1),
             "mod0": trace(time, []),
             "mod2": trace(time, [])}
    for bit in range(8):
        level = [(after[number] + PH_DELAY, states[number, bit]) for number in range(len(states))]
        waves[f"ph{bit}"] = trace(time, level, start=0 if cleared else 1)
    return waves, div


# ---------------------------------------------------------------- launching edges
def test_launching_edges_count_input_periods_and_delay():
    clock = np.arange(40) * 1e-9
    output = np.array([2.15, 14.15, 33.95]) * 1e-9
    index, delay = measure.launching_edges(clock, output)
    assert list(index) == [2, 14, 33]
    assert list(np.diff(index)) == [12, 19]
    assert delay == pytest.approx([0.15e-9, 0.15e-9, 0.95e-9])


def test_launching_edges_refuse_garbled_edges():
    clock = np.arange(40) * 1e-9
    with pytest.raises(MeasureError):
        measure.launching_edges(clock, [-0.5e-9, 2.15e-9])
    with pytest.raises(MeasureError):
        measure.launching_edges(clock[:1], [2.15e-9])
    with pytest.raises(MeasureError):
        measure.launching_edges(clock[::-1], [2.15e-9])
    with pytest.raises(MeasureError):
        measure.launching_edges(clock, [14.15e-9, 2.15e-9])


# ---------------------------------------------------------------- strobes
def test_strobe_delays_one_strobe_a_span():
    delays, missing = measure.strobe_delays([0.0, 10.0, 20.0, 30.0], [4.3, 14.3, 24.3])
    assert delays == pytest.approx([4.3, 4.3, 4.3])
    assert missing == 0


def test_strobe_delays_count_spans_with_none_or_two():
    delays, missing = measure.strobe_delays([0.0, 10.0, 20.0, 30.0], [4.3, 24.3, 27.0])
    assert delays == pytest.approx([4.3])
    assert missing == 2
    delays, missing = measure.strobe_delays([0.0, 10.0, 20.0], [10.0, 12.5, 15.0])
    assert delays == pytest.approx([10.0])
    assert missing == 1
    with pytest.raises(MeasureError):
        measure.strobe_delays([10.0, 0.0], [4.3])


# ---------------------------------------------------------------- Johnson counter
def counter(states, before=(0,) * 8):
    """Stage traces of a counter that holds before and takes each of states at a clock edge."""
    edges = 1e-9 + PERIOD * np.arange(len(states))
    time = np.arange(0.0, edges[-1] + 2 * PERIOD, SAMPLE)
    phases = [trace(time, [(edge + PH_DELAY, state[bit]) for edge, state in zip(edges, states)],
                    start=before[bit]) for bit in range(8)]
    return time, phases, edges + RAMP / 2


def test_johnson_errors_of_a_clean_count():
    time, phases, edges = counter(johnson(40))
    assert measure.johnson_errors(time, phases, VDD / 2, edges, PERIOD) == (0, 39)


def test_johnson_errors_catch_a_lost_state_and_a_wrong_shift():
    states = johnson(40)
    states[20, 3] = 1 - states[20, 3]
    time, phases, edges = counter(states)
    assert measure.johnson_errors(time, phases, VDD / 2, edges, PERIOD)[0] == 2

    time, phases, edges = counter(johnson(40)[:, ::-1])
    assert measure.johnson_errors(time, phases, VDD / 2, edges, PERIOD)[0] > 30
    time, phases, edges = counter(johnson(40))
    assert measure.johnson_errors(time, phases[::-1], VDD / 2, edges, PERIOD)[0] > 30


def test_johnson_errors_catch_a_counter_not_cleared_or_late_to_start():
    time, phases, edges = counter(johnson(41)[1:], before=johnson(1)[0])
    assert measure.johnson_errors(time, phases, VDD / 2, edges, PERIOD)[0] == 1
    time, phases, edges = counter(johnson(40), before=(1,) * 8)
    assert measure.johnson_errors(time, phases, VDD / 2, edges, PERIOD)[0] == 2
    late = np.vstack([np.zeros((1, 8), int), johnson(39)])
    time, phases, edges = counter(late)
    assert measure.johnson_errors(time, phases, VDD / 2, edges, PERIOD)[0] == 1


def test_johnson_errors_refuse_reads_outside_the_trace():
    time, phases, edges = counter(johnson(40))
    with pytest.raises(MeasureError):
        measure.johnson_errors(time, phases, VDD / 2, np.append(edges, edges[-1] + [5 * PERIOD, 6 * PERIOD]), PERIOD)
    with pytest.raises(MeasureError):
        measure.johnson_errors(time, phases, VDD / 2, edges[:1], PERIOD)
    with pytest.raises(MeasureError):
        measure.johnson_errors(time, [phase[:-1] for phase in phases], VDD / 2, edges, PERIOD)


# ---------------------------------------------------------------- fixed modulus runs
def test_count_of_a_clean_run_at_12():
    waves, _ = divider_waves([12] * 8)
    result = divider.count(waves, VDD, 12, 6)
    assert (result["wrong"], result["missing_ld"], result["johnson"]) == (0, 0, 0)
    assert result["first"] == 2
    assert result["states"] == 1 + 6 * 12
    assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert result["delay"] == pytest.approx([DIV_DELAY] * 7, abs=0.1e-12)
    assert result["ld"] == pytest.approx([LD_DELAY] * 6, rel=1e-4)


def test_count_tells_12_from_19():
    waves, _ = divider_waves([19] * 8)
    assert divider.count(waves, VDD, 19, 6)["wrong"] == 0
    assert divider.count(waves, VDD, 19, 6)["states"] == 1 + 6 * 19
    assert divider.count(waves, VDD, 12, 6)["wrong"] == 6
    waves, _ = divider_waves([12] * 8)
    assert divider.count(waves, VDD, 19, 6)["wrong"] == 6


def test_count_catches_one_long_and_one_short_cycle():
    waves, _ = divider_waves([12, 12, 13, 12, 12, 12, 12])
    assert divider.count(waves, VDD, 12, 6)["wrong"] == 1
    waves, _ = divider_waves([12, 11, 12, 12, 12, 12, 12])
    assert divider.count(waves, VDD, 12, 6)["wrong"] == 1


def test_count_catches_missing_and_doubled_strobes():
    waves, _ = divider_waves([12] * 8, ld_skip=(3,))
    assert divider.count(waves, VDD, 12, 6)["missing_ld"] == 1
    waves, _ = divider_waves([12] * 8, ld_extra=(1,))
    assert divider.count(waves, VDD, 12, 6)["missing_ld"] == 1


def test_count_of_a_divider_that_stops():
    waves, _ = divider_waves([12] * 3)
    result = divider.count(waves, VDD, 12, 6)
    assert result["wrong"] == 3
    assert result["missing_ld"] == 3


def test_count_catches_a_prescaler_fault():
    states = johnson(2 + 8 * 12 + 10)
    states[30, 5] = 1 - states[30, 5]
    waves, _ = divider_waves([12] * 8, states=states)
    assert divider.count(waves, VDD, 12, 6)["johnson"] == 2
    waves, _ = divider_waves([12] * 8, cleared=False)
    assert divider.count(waves, VDD, 12, 6)["johnson"] == 2


def test_input_edges_need_one_release_and_a_running_input():
    waves, _ = divider_waves([12] * 8)
    edges, period = divider.input_edges(waves, VDD)
    assert edges[0] > RELEASE
    assert edges[0] - RELEASE < PERIOD
    assert period == pytest.approx(PERIOD, rel=1e-6)

    held = dict(waves, rst_mmd=np.full_like(waves["time"], VDD))
    with pytest.raises(divider.BenchError):
        divider.input_edges(held, VDD)
    twice = dict(waves, rst_mmd=trace(waves["time"], [(RELEASE, 0), (20e-9, 1), (30e-9, 0)], start=1))
    with pytest.raises(divider.BenchError):
        divider.input_edges(twice, VDD)
    stopped = dict(waves, **{"in": np.where(waves["time"] < 14e-9, waves["in"], 0.0)})
    with pytest.raises(divider.BenchError):
        divider.input_edges(stopped, VDD)


def test_input_edges_refuse_a_release_on_an_input_edge():
    waves, _ = divider_waves([12] * 8)
    edges = measure.crossings(waves["time"], waves["in"], VDD / 2)
    for offset in (-60e-12, 0.0, 60e-12):
        late = dict(waves, rst_mmd=trace(waves["time"], [(edges[13] + offset - RAMP / 2, 0)], start=1))
        with pytest.raises(divider.BenchError):
            divider.input_edges(late, VDD)
    clear = dict(waves, rst_mmd=trace(waves["time"], [(edges[13] - 150e-12 - RAMP / 2, 0)], start=1))
    assert divider.input_edges(clear, VDD)[0][0] == pytest.approx(edges[13])


# ---------------------------------------------------------------- modulus written at run time
def step_waves(lengths, write_cycle=3):
    waves, div = divider_waves(lengths)
    write_at = div[write_cycle] + 6 * PERIOD
    return dict(waves, mod0=trace(waves["time"], [(write_at, 1)]))


def test_applied_cycle_of_a_prompt_switch():
    assert divider.applied_cycle(step_waves([12] * 4 + [19] * 3), VDD) == (1, 0)


def test_applied_cycle_of_a_late_switch():
    assert divider.applied_cycle(step_waves([12] * 5 + [19] * 3), VDD) == (2, 0)
    assert divider.applied_cycle(step_waves([12] * 8), VDD) == (None, 0)


def test_applied_cycle_counts_wrong_cycles_before_and_after():
    assert divider.applied_cycle(step_waves([12, 11, 12, 12] + [19] * 3), VDD) == (1, 1)
    assert divider.applied_cycle(step_waves([12] * 4 + [19, 12, 19]), VDD) == (1, 1)
    assert divider.applied_cycle(step_waves([12] * 4 + [13, 19, 19]), VDD) == (2, 1)


def test_applied_cycle_needs_one_write():
    waves, _ = divider_waves([12] * 4 + [19] * 3)
    with pytest.raises(divider.BenchError):
        divider.applied_cycle(waves, VDD)


# ---------------------------------------------------------------- probe
def test_scout_step_agrees_with_the_measured_period():
    step = 0.775e-9 / divider.STEPS
    assert divider.scout_step(f"probe_step = {0.99 * step:.6e}\n", 0.775e-9) == pytest.approx(0.99 * step)
    with pytest.raises(divider.BenchError):
        divider.scout_step(f"probe_step = {2 * step:.6e}\n", 0.775e-9)
    with pytest.raises(divider.BenchError):
        divider.scout_step(f"probe_step = {step / 2:.6e}\n", 0.775e-9)
    with pytest.raises(divider.BenchError):
        divider.scout_step("meas tran scout_last when v(in)=0.9 rise=5 failed!\n", 0.775e-9)
