# ----------------------------------------------------------------------------
# test_rtl_units.py  unit checks of the loop logic in Icarus
# ----------------------------------------------------------------------------
import random
from pathlib import Path

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
COSIM = ROOT / "benches" / "loop_cosim.sv"

GEAR_HOLD, GEAR_ACQ, GEAR_MID, GEAR_TRACK = 0, 1, 2, 3


# ---------------------------------------------------------------- helpers
def value(signal):
    return int(signal.value)


def parameter(dut, name):
    return int(getattr(dut, name).value)


def codes(dut):
    nf, nr = value(dut.nf_o), value(dut.nr_o)
    return nf - nr, nr


def vernier(residue):
    m = (residue + 256) >> 9
    return m >> 3, m & 7


clocks = {}


async def start(dut, reset_cycles=2):
    """Reset the logic and stop on a falling clk_ld edge, ready for the first decision."""
    if "clk_ld" in clocks:
        clocks.pop("clk_ld").cancel()
    dut.rst_ni.value = 0
    dut.early_i.value = 0
    dut.clk_ld_i.value = 0
    await Timer(1, unit="ns")
    clocks["clk_ld"] = Clock(dut.clk_ld_i, 20, unit="ns").start(start_high=False)
    for _ in range(reset_cycles):
        await RisingEdge(dut.clk_ld_i)
    await FallingEdge(dut.clk_ld_i)
    dut.rst_ni.value = 1


async def step(dut, early):
    """Present one decision and clock it in; the new state is read on the falling edge."""
    dut.early_i.value = int(early)
    await RisingEdge(dut.clk_ld_i)
    await FallingEdge(dut.clk_ld_i)


# ---------------------------------------------------------------- reset
@cocotb.test()
async def reset_outputs(dut):
    fine_preset = parameter(dut, "FinePreset")
    expected = {
        "band_o": parameter(dut, "BandPreset"),
        "fine_o": fine_preset >> 5,
        "mod_o": parameter(dut, "Nint") - 12,
        "nr_o": 0,
        "nf_o": 0,
        "trim_r_o": parameter(dut, "TrimRPreset"),
        "trim_f_o": parameter(dut, "TrimFPreset"),
        "gear_o": GEAR_HOLD,
        "kp_o": parameter(dut, "KpStart"),
        "cal_fail_o": 0,
    }

    dut.rst_ni.value = 0
    dut.early_i.value = 0
    dut.clk_ld_i.value = 0
    await Timer(1, unit="ns")
    for name, wanted in expected.items():
        port = getattr(dut, name)
        assert port.value.is_resolvable, f"{name} unknown in reset"
        assert value(port) == wanted, f"{name} = {value(port)} in reset, expected {wanted}"

    Clock(dut.clk_ld_i, 20, unit="ns").start(start_high=False)
    await FallingEdge(dut.clk_ld_i)
    rng = random.Random(5)
    for _ in range(16):
        await step(dut, rng.random() < 0.5)
        for name, wanted in expected.items():
            assert value(getattr(dut, name)) == wanted, f"{name} moved while in reset"

    dut.rst_ni.value = 1
    for _ in range(400):
        await step(dut, rng.random() < 0.5)
        for name in expected:
            assert getattr(dut, name).value.is_resolvable, f"{name} unknown after reset"


# ---------------------------------------------------------------- modulator and selects
@cocotb.test()
async def modulator_pipeline(dut):
    nint, nfrac = parameter(dut, "Nint"), parameter(dut, "Nfrac")
    await start(dut)
    await step(dut, 0)
    residues = [value(dut.u_modulator.acc_q)]
    selects = [codes(dut)]
    moduli = []
    earliness = set()
    phase = 0
    for _ in range(4096):
        dither = value(dut.u_modulator.lfsr_q) & 1
        await step(dut, 0)
        residue = value(dut.u_modulator.acc_q)
        carry = value(dut.mod_o) - (nint - 12)
        total = residues[-1] + nfrac + dither
        assert carry in (0, 1)
        assert residue == total % 65536 and carry == total // 65536

        # the modulus closes a cycle that ends this far from the ideal edge
        phase += nfrac + dither - 65536 * carry
        earliness.add((phase - residue) % 65536)
        moduli.append(nint + carry)
        residues.append(residue)
        selects.append(codes(dut))
        assert value(dut.nf_o) <= 22 and value(dut.nr_o) <= 7

    # the selects take each residue's codes one ld later
    for k in range(1, len(selects)):
        assert selects[k] == vernier(residues[k - 1]), f"selects at ld {k}"
    assert len(earliness) == 1, "residue does not follow the edge that its modulus closes"
    mean = sum(moduli) / len(moduli)
    assert abs(mean - (nint + nfrac / 65536)) < 2.0 / len(moduli)


# ---------------------------------------------------------------- fine-word dither
@cocotb.test()
async def fine_dither_mean(dut):
    word = parameter(dut, "FinePreset")
    await start(dut)
    seen = []
    for _ in range(64):
        await step(dut, 0)
        assert value(dut.gear_o) == GEAR_HOLD
        seen.append(value(dut.fine_o))
    if word >> 5 == 1023:
        assert set(seen) == {1023}, "top code wrapped"
    else:
        assert sum(seen[:32]) == word and sum(seen[32:]) == word
        assert set(seen) <= {word >> 5, (word >> 5) + 1}


# ---------------------------------------------------------------- PI filter
@cocotb.test()
async def filter_polarity(dut):
    hold = parameter(dut, "HoldCycles")
    preset = parameter(dut, "FinePreset")
    kp = parameter(dut, "KpStart") / 16
    for early, sign in ((1, -1), (0, 1)):
        await start(dut)
        words = []
        for _ in range(hold + 12):
            await step(dut, early)
            words.append(value(dut.u_filter.word_o))
        assert words[:hold] == [preset] * hold, f"word moved while held: {words}"
        assert words[hold] == round(preset + sign * 16 * kp)
        for k in range(hold + 1, len(words)):
            assert words[k] - words[k - 1] == round(sign * kp), "integral step is not K_P in ACQ"


def shift_step(dut):
    """Word step at an applied shift, in K_P, against the word of the old gear."""
    kp = value(dut.u_filter.kp_i) / 16
    old = 16 * kp if value(dut.u_filter.gear_q) == GEAR_ACQ else 4 * kp
    sign = -1 if value(dut.u_filter.early_i) else 1
    kept = value(dut.u_filter.integ_q) / 2048 + sign * old
    return abs(dut.u_filter.word_full.value.to_signed() / 2048 - kept) / kp


async def run_gears(dut, pattern, limit):
    """Feed decisions until TRACK; return the first cycle of each gear and the shift steps."""
    await start(dut)
    first = {}
    steps = []
    for cycle in range(limit):
        if value(dut.u_filter.apply):
            steps.append(shift_step(dut))
        await step(dut, pattern(cycle))
        first.setdefault(value(dut.gear_o), cycle)
        assert value(dut.band_o) == parameter(dut, "BandPreset")
        if value(dut.gear_o) == GEAR_TRACK:
            break
    return first, steps


@cocotb.test()
async def gear_settled(dut):
    window, hold = parameter(dut, "GearWindow"), parameter(dut, "HoldCycles")
    first, steps = await run_gears(dut, lambda cycle: cycle % 2, 400)
    assert first[GEAR_ACQ] == hold
    assert first[GEAR_MID] - first[GEAR_ACQ] <= window + 2, "ACQ did not shift on its first window"
    assert first[GEAR_TRACK] - first[GEAR_MID] <= window + 2, "MID did not shift on its first window"
    assert len(steps) == 2 and max(steps) <= 12.0


@cocotb.test()
async def gear_forced(dut):
    window, most = parameter(dut, "GearWindow"), parameter(dut, "GearMaxWindows")
    patterns = {
        "ramp": lambda cycle: 0,
        "sawtooth": lambda cycle: int(cycle % 40 >= 30),
    }
    for name, pattern in patterns.items():
        first, steps = await run_gears(dut, pattern, 2000)
        assert GEAR_TRACK in first, f"{name}: never reached TRACK"
        assert first[GEAR_MID] - first[GEAR_ACQ] <= (most + 1) * window + 1, name
        assert first[GEAR_TRACK] - first[GEAR_MID] <= (most + 1) * window + 1, name
        assert len(steps) == 2 and max(steps) <= 12.0, f"{name}: shift steps {steps}"


# ---------------------------------------------------------------- K_P regulation
@cocotb.test()
async def gain_regulation(dut):
    first, _ = await run_gears(dut, lambda cycle: cycle % 2, 400)
    kp = parameter(dut, "KpStart")
    assert value(dut.kp_o) == kp, "K_P moved before TRACK"

    # every decision changes sign: the rate is far above 13 %
    for cycle in range(1024):
        assert value(dut.kp_o) == kp, f"K_P moved early, at TRACK cycle {cycle}"
        await step(dut, cycle % 2)
    kp -= kp >> 4
    assert value(dut.kp_o) == kp

    # one change in 64 decisions
    for cycle in range(1024):
        await step(dut, (cycle // 64) % 2)
    kp += kp >> 4
    assert value(dut.kp_o) == kp


# ---------------------------------------------------------------- LMS
async def run_lms(dut, decide, cycles):
    """Decide each edge from the codes it used; return every change of the trims."""
    await start(dut)
    trims = [(value(dut.trim_f_o), value(dut.trim_r_o))]
    for _ in range(cycles):
        q, r = codes(dut)
        await step(dut, decide(q, r))
        now = (value(dut.trim_f_o), value(dut.trim_r_o))
        if now != trims[-1]:
            trims.append(now)
    return trims


@cocotb.test()
async def lms_signs(dut):
    longer = parameter(dut, "TrimIncreasesDelay")
    up = 1 if longer else -1
    cases = [
        # decisions late on large q: tau_f too long, shorten it
        ("tau_f long", lambda q, r: q < 8, 0, -up),
        ("tau_f short", lambda q, r: q >= 8, 0, up),
        # decisions late on large r: tau_f - tau_r too large, lengthen tau_r
        ("tau_r short", lambda q, r: r < 4, 1, up),
        ("tau_r long", lambda q, r: r >= 4, 1, -up),
    ]
    for name, decide, line, direction in cases:
        trims = await run_lms(dut, decide, 3000)
        moved = [b[line] - a[line] for a, b in zip(trims, trims[1:]) if b[line] != a[line]]
        assert len(moved) >= 5, f"{name}: only {len(moved)} trim steps"
        assert all(step == direction for step in moved), f"{name}: steps {moved}"


@cocotb.test()
async def lms_coarse_and_fail(dut):
    ends = parameter(dut, "TrimEndUpdates")
    lms = dut.u_lms_f
    await start(dut)
    history = [value(dut.trim_f_o)]
    outward = 0
    failed_at = None
    for cycle in range(20000):
        if value(lms.request) and value(lms.fine_q) == 0 and not value(lms.code_up):
            outward += 1
        q, _ = codes(dut)
        await step(dut, q < 8)
        trim = value(dut.trim_f_o)
        if trim >> 5 != history[-1] >> 5 or (value(dut.cal_fail_o) and failed_at is None):
            assert outward == ends, f"coarse step or failure after {outward} updates at the end"
            outward = 0
        if trim != history[-1]:
            history.append(trim)
        if value(dut.cal_fail_o) and failed_at is None:
            failed_at = cycle
            held = (value(dut.trim_f_o), value(dut.trim_r_o))
        if failed_at is not None:
            assert (value(dut.trim_f_o), value(dut.trim_r_o)) == held, "trims moved after cal_fail"
            if cycle > failed_at + 2000:
                break

    coarse = [trim >> 5 for trim in history]
    fine = [trim & 31 for trim in history]
    preset = parameter(dut, "TrimFPreset")
    assert failed_at is not None, f"cal_fail never set, trims {history[-5:]}"
    assert history[-1] == 0, "trims did not hold at the bottom"
    assert value(dut.trim_f_o) == 0 and value(dut.cal_fail_o) == 1

    # fine walks to its end, then the coarse trim steps and the fine trim recentres
    assert coarse == sorted(coarse, reverse=True)
    assert coarse[0] == preset >> 5 and coarse[-1] == 0
    for k in range(1, len(history)):
        if coarse[k] != coarse[k - 1]:
            assert fine[k - 1] == 0 and fine[k] == 16 and coarse[k] == coarse[k - 1] - 1


@cocotb.test()
async def lms_integer_freeze(dut):
    rng = random.Random(11)
    trims = await run_lms(dut, lambda q, r: rng.random() < (0.2 if q or r else 0.8), 4000)
    assert len(trims) == 1, f"trims moved on an integer channel: {trims}"
    assert value(dut.u_lms_f.spread_o) == 0 and value(dut.u_lms_r.spread_o) == 0


# ---------------------------------------------------------------- co-simulation wrapper
@cocotb.test()
async def cosim_vectors(dut):
    nint = parameter(dut, "Nint")
    reset_word = (
        (parameter(dut, "BandPreset") << 37)
        | ((parameter(dut, "FinePreset") >> 5) << 27)
        | ((nint - 12) << 24)
        | (parameter(dut, "TrimRPreset") << 8)
        | parameter(dut, "TrimFPreset")
    )

    def word():
        assert dut.out_hi_o.value.is_resolvable and dut.out_lo_o.value.is_resolvable
        return (value(dut.out_hi_o) << 22) | value(dut.out_lo_o)

    # no reset edge yet: the wrapper must still drive levels
    dut.in_i.value = 0b100
    await Timer(1, unit="ns")
    assert word() == reset_word

    dut.in_i.value = 0b000
    await Timer(10, unit="ns")
    assert word() == reset_word

    frozen = parameter(dut, "FreezeLines")
    rng = random.Random(3)
    loop = dut.u_loop
    for _ in range(300):
        early = int(rng.random() < 0.5)
        dut.in_i.value = (1 << 2) | (early << 1)
        await Timer(10, unit="ns")
        dut.in_i.value = (1 << 2) | (early << 1) | 1
        await Timer(10, unit="ns")
        fields = [
            ("band_o", 37, 6), ("fine_o", 27, 10), ("mod_o", 24, 3), ("nr_o", 21, 3),
            ("nf_o", 16, 5), ("trim_r_o", 8, 8), ("trim_f_o", 0, 8),
        ]
        for name, low, width in fields:
            wanted = 0 if frozen and name in ("nr_o", "nf_o") else value(getattr(loop, name))
            assert (word() >> low) & ((1 << width) - 1) == wanted, name
    assert value(loop.gear_o) != GEAR_HOLD


# ---------------------------------------------------------------- pytest entry points
def run(tmp_path, testcase, top="boxtick_loop", **parameters):
    sources = ([COSIM] if top == "loop_cosim" else []) + RTL
    runner = get_runner("icarus")
    runner.build(
        sources=sources,
        hdl_toplevel=top,
        build_dir=tmp_path,
        parameters=parameters,
        timescale=("1ns", "1ps"),
        always=True,
    )
    runner.test(test_module="test_rtl_units", hdl_toplevel=top, testcase=testcase,
                build_dir=tmp_path)


def test_reset(tmp_path):
    run(tmp_path, "reset_outputs", FinePreset=14389, Nint=16)


@pytest.mark.parametrize("nfrac", [59000, 1000, 65535])
def test_modulator(tmp_path, nfrac):
    run(tmp_path, "modulator_pipeline", Nint=15, Nfrac=nfrac, HoldCycles=255)


@pytest.mark.parametrize("preset", [14389, 0, 32767])
def test_fine_dither(tmp_path, preset):
    run(tmp_path, "fine_dither_mean", FinePreset=preset, HoldCycles=255)


def test_filter_polarity(tmp_path):
    run(tmp_path, "filter_polarity", FinePreset=14389, KpStart=160, HoldCycles=8)


def test_gear_settled(tmp_path):
    run(tmp_path, "gear_settled", GearWindow=16, GearMaxWindows=4, HoldCycles=4)


def test_gear_forced(tmp_path):
    run(tmp_path, "gear_forced", GearWindow=16, GearMaxWindows=2, HoldCycles=4)


def test_gain_regulation(tmp_path):
    run(tmp_path, "gain_regulation", GearWindow=16, GearMaxWindows=2, HoldCycles=4)


@pytest.mark.parametrize("longer", [1, 0])
def test_lms_signs(tmp_path, longer):
    run(tmp_path, "lms_signs", Nfrac=59000, HoldCycles=4, LmsThreshold=64,
        TrimIncreasesDelay=longer)


def test_lms_coarse_and_fail(tmp_path):
    run(tmp_path, "lms_coarse_and_fail", Nfrac=59000, HoldCycles=4, LmsThreshold=16,
        TrimEndUpdates=4)


def test_lms_integer_freeze(tmp_path):
    run(tmp_path, "lms_integer_freeze", Nint=16, Nfrac=0, HoldCycles=4, LmsThreshold=16)


@pytest.mark.parametrize("frozen", [0, 1])
def test_cosim_vectors(tmp_path, frozen):
    run(tmp_path, "cosim_vectors", top="loop_cosim", Nint=16, Nfrac=1000, FinePreset=14389,
        TrimRPreset=0x8f, TrimFPreset=0x91, HoldCycles=4, FreezeLines=frozen)
