# ----------------------------------------------------------------------------
# test_rtl_units.py  unit checks of the loop datapath in Icarus
# ----------------------------------------------------------------------------
import random
import subprocess
from pathlib import Path

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
DATAPATH = ["boxtick_loop", "loop_filter", "fine_dither", "frac_modulator", "line_select", "sign_lms",
            "kp_regulator"]
RTL = [ROOT / "rtl" / f"{name}.sv" for name in DATAPATH]
COSIM = ROOT / "benches" / "loop_cosim.sv"
SETTLE = ROOT / "benches" / "loop_settle.sv"
PRESET = ROOT / "benches" / "loop_preset.sv"
SETTLE_BENCH = ROOT / "tests" / "rtl" / "tb_loop_settle.sv"

GEAR_HOLD, GEAR_ACQ, GEAR_MID, GEAR_TRACK = 0, 1, 2, 3
FRAC = 11
WINDOW = 32

# proportional and integral steps of each gear, in integral units per unit of kp_i
P_STEP = {GEAR_ACQ: 16 << 7, GEAR_MID: 4 << 7, GEAR_TRACK: 1 << 7}
I_STEP = {GEAR_ACQ: 1 << 7, GEAR_MID: 1 << 5, GEAR_TRACK: 2}

DEFAULTS = {"nint": 15, "nfrac": 59000, "word": 14389, "gear": GEAR_ACQ, "kp": 160,
            "trim_r": 0x8F, "trim_f": 0x91, "cal": 1, "hold": 4}


# ---------------------------------------------------------------- helpers
def value(signal):
    return int(signal.value)


def settings():
    found = dict(DEFAULTS)
    for name in found:
        if name in cocotb.plusargs:
            found[name] = int(cocotb.plusargs[name])
    return found


def codes(dut):
    nf, nr = value(dut.nf_o), value(dut.nr_o)
    return nf - nr, nr


def vernier(residue):
    m = (residue + 256) >> 9
    return m >> 3, m & 7


def fine_word(integral):
    return min(max((integral + (1 << (FRAC - 1))) >> FRAC, 0), 32767)


clocks = {}


def drive(dut, setup):
    dut.nint_i.value = setup["nint"]
    dut.nfrac_i.value = setup["nfrac"]
    dut.word_i.value = setup["word"]
    dut.gear_i.value = setup["gear"]
    dut.kp_i.value = setup["kp"]
    dut.trim_r_i.value = setup["trim_r"]
    dut.trim_f_i.value = setup["trim_f"]
    dut.cal_enable_i.value = setup["cal"]
    dut.align_ni.value = 1


async def start(dut, setup, run=True):
    """Reset, hold for the set cycles, raise run_i; stop on a falling clk_ld edge."""
    if "clk_ld" in clocks:
        clocks.pop("clk_ld").cancel()
    drive(dut, setup)
    dut.run_i.value = 0
    dut.rst_ni.value = 0
    dut.early_i.value = 0
    dut.clk_ld_i.value = 0
    await Timer(1, unit="ns")
    clocks["clk_ld"] = Clock(dut.clk_ld_i, 20, unit="ns").start(start_high=False)
    for _ in range(2):
        await RisingEdge(dut.clk_ld_i)
    await FallingEdge(dut.clk_ld_i)
    dut.rst_ni.value = 1
    for _ in range(setup["hold"]):
        await step(dut, 0)
    if run:
        dut.run_i.value = 1
        await Timer(1, unit="ns")


async def step(dut, early):
    """Present one decision and clock it in; the new state is read on the falling edge."""
    dut.early_i.value = int(early)
    await RisingEdge(dut.clk_ld_i)
    await FallingEdge(dut.clk_ld_i)


def filter_state(dut):
    late = not value(dut.u_filter.early_i)
    return value(dut.u_filter.integ_q), late, value(dut.u_filter.gear_q)


# ---------------------------------------------------------------- reset and hold
@cocotb.test()
async def reset_outputs(dut):
    setup = settings()
    drive(dut, setup)
    in_reset = {
        "fine_o": 512, "mod_o": setup["nint"] - 12, "nr_o": 0, "nf_o": 0, "trim_r_o": 0x90,
        "trim_f_o": 0x90, "gear_o": GEAR_HOLD, "cal_fail_o": 0, "decision_o": 0,
        "word_o": setup["word"],
    }
    dut.run_i.value = 0
    dut.rst_ni.value = 0
    dut.early_i.value = 0
    dut.clk_ld_i.value = 0
    await Timer(1, unit="ns")
    for name, wanted in in_reset.items():
        port = getattr(dut, name)
        assert port.value.is_resolvable, f"{name} unknown in reset"
        assert value(port) == wanted, f"{name} = {value(port)} in reset, expected {wanted}"

    Clock(dut.clk_ld_i, 20, unit="ns").start(start_high=False)
    await FallingEdge(dut.clk_ld_i)
    rng = random.Random(5)
    for _ in range(16):
        await step(dut, rng.random() < 0.5)
        for name, wanted in in_reset.items():
            assert value(getattr(dut, name)) == wanted, f"{name} moved while in reset"

    # held: the presets load on the first clk_ld and stay
    dut.rst_ni.value = 1
    for _ in range(8):
        await step(dut, rng.random() < 0.5)
        assert value(dut.trim_r_o) == setup["trim_r"] and value(dut.trim_f_o) == setup["trim_f"]
        assert value(dut.gear_o) == setup["gear"] and value(dut.word_o) == setup["word"]
        assert value(dut.u_filter.integ_q) == setup["word"] << FRAC

    dut.run_i.value = 1
    for _ in range(400):
        await step(dut, rng.random() < 0.5)
        for name in in_reset:
            assert getattr(dut, name).value.is_resolvable, f"{name} unknown after reset"


# ---------------------------------------------------------------- modulator and selects
@cocotb.test()
async def modulator_pipeline(dut):
    setup = settings()
    nint, nfrac = setup["nint"], setup["nfrac"]
    await start(dut, setup, run=False)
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


@cocotb.test()
async def modulator_restart(dut):
    setup = settings()
    await start(dut, setup, run=False)
    fresh = []
    for _ in range(8):
        fresh.append((value(dut.u_modulator.acc_q), value(dut.mod_o), codes(dut)))
        await step(dut, 0)
    for _ in range(37):
        await step(dut, 0)
    assert value(dut.u_modulator.acc_q) != fresh[0][0], "the residue did not move before the restart"

    # ALIGN holds the mmd, so clk_ld stops while align_ni is low
    dut.align_ni.value = 0
    await Timer(3, unit="ns")
    word = value(dut.word_o)
    dut.align_ni.value = 1
    restarted = []
    for _ in range(8):
        restarted.append((value(dut.u_modulator.acc_q), value(dut.mod_o), codes(dut)))
        await step(dut, 0)
    assert restarted == fresh, "the modulator and selects did not restart from their reset state"
    assert word == setup["word"], "the restart moved the fine word"


# ---------------------------------------------------------------- fine-word dither
@cocotb.test()
async def fine_dither_mean(dut):
    setup = settings()
    word = setup["word"]
    await start(dut, setup, run=False)
    seen = []
    for _ in range(64):
        await step(dut, 0)
        assert value(dut.gear_o) == setup["gear"]
        seen.append(value(dut.fine_o))
    if word >> 5 == 1023:
        assert set(seen) == {1023}, "top code wrapped"
    else:
        assert sum(seen[:32]) == word and sum(seen[32:]) == word
        assert set(seen) <= {word >> 5, (word >> 5) + 1}


# ---------------------------------------------------------------- filter steps
@cocotb.test()
async def gear_steps(dut):
    """Every step of the held gear, exact to the integral's LSB, for random decisions."""
    setup = settings()
    kp, gear = setup["kp"], setup["gear"]
    cycles = 300 if gear == GEAR_TRACK else WINDOW - 2
    rng = random.Random(17)
    await start(dut, setup)
    integral = setup["word"] << FRAC
    for _ in range(cycles):
        state, late, now = filter_state(dut)
        assert now == gear and state == integral
        sign = 1 if late else -1
        assert value(dut.word_o) == fine_word(integral + sign * P_STEP[gear] * kp), "proportional step"
        await step(dut, rng.random() < 0.5)
        integral += sign * I_STEP[gear] * kp
    assert value(dut.u_filter.integ_q) == integral, "integral step"


@cocotb.test()
async def filter_polarity(dut):
    setup = settings()
    kp = setup["kp"] / 16
    for early, sign in ((1, -1), (0, 1)):
        await start(dut, setup)
        words = []
        for _ in range(12):
            await step(dut, early)
            words.append(value(dut.word_o))
        # the first step still used the decision taken in hold, which was late
        assert words[1] == round(setup["word"] + kp + sign * 17 * kp)
        for k in range(2, len(words)):
            assert words[k] - words[k - 1] == round(sign * kp), "integral step is not K_P in ACQ"


# ---------------------------------------------------------------- gear shifts
def kept_word(dut):
    """Word of the held gear in integral units, before saturation."""
    integral, late, gear = filter_state(dut)
    step = P_STEP[gear] * value(dut.u_filter.kp_i)
    return integral + step if late else integral - step


def shift_steps(dut, before):
    """Word step at an applied shift, in K_P, against the word of the old gear.

    The shift loads the integral and the new gear's first word follows on the next ld, which for
    the same decision is the loaded integral plus the new proportional step.
    """
    integral, late, old_gear = before
    kp = value(dut.u_filter.kp_i)
    sign = 1 if late else -1
    kept = integral + sign * P_STEP[old_gear] * kp
    shifted = value(dut.u_filter.integ_q) + sign * P_STEP[old_gear + 1] * kp
    return abs(shifted - kept) / (kp << 7)


async def run_gears(dut, setup, pattern, limit):
    """Feed decisions until TRACK; return the first cycle of each gear, shift steps and loads."""
    await start(dut, setup)
    first, steps, loads = {}, [], []
    words, last = [], None
    for cycle in range(limit):
        gear = value(dut.gear_o)
        first.setdefault(gear, cycle)
        if gear == GEAR_TRACK:
            break
        shifting = value(dut.u_filter.apply)
        before = filter_state(dut)
        word = min(max(kept_word(dut), 0), (1 << 26) - 1)

        # each word enters the window's sum one ld late
        if not value(dut.u_filter.pending_q):
            words.append(last)
            if value(dut.u_filter.window_done):
                closing = words[-WINDOW:]
                words, last = [], word
                await step(dut, pattern(cycle))
                if value(dut.u_filter.pending_q):
                    loads.append((value(dut.u_filter.load_q), sum(closing) // WINDOW))
                continue
        last = word
        await step(dut, pattern(cycle))
        if shifting:
            steps.append(shift_steps(dut, before))
    return first, steps, loads


@cocotb.test()
async def gear_settled(dut):
    setup = settings()
    first, steps, loads = await run_gears(dut, setup, lambda cycle: cycle % 2, 400)
    assert 2 * WINDOW <= first[GEAR_MID] <= 2 * WINDOW + 2, "ACQ did not shift on its second window"
    assert 2 * WINDOW <= first[GEAR_TRACK] - first[GEAR_MID] <= 2 * WINDOW + 2, \
        "MID did not shift on its second window"
    assert len(steps) == 2 and max(steps) <= 12.0, f"shift steps {steps} K_P"
    assert len(loads) == 2 and all(load == mean for load, mean in loads), f"loads {loads}"


@cocotb.test()
async def gear_ramp_holds(dut):
    setup = settings()
    first, steps, _ = await run_gears(dut, setup, lambda cycle: 0, 8 * WINDOW)
    assert set(first) == {setup["gear"]} and not steps, f"shifted on a ramp: {first}"


async def preset_window(dut, early_count, moved):
    """Fill the window one ld before its close, its integral mean `moved` from the reference."""
    integral = value(dut.u_filter.integ_q)
    dut.u_filter.window_count_q.value = WINDOW - 1
    dut.u_filter.window_sum_q.value = integral * (WINDOW - 1)
    dut.u_filter.word_sum_q.value = integral * (WINDOW - 1)
    dut.u_filter.early_count_q.value = early_count
    dut.u_filter.reference_q.value = integral - moved
    dut.u_filter.first_q.value = 0
    await Timer(1, unit="ns")


@cocotb.test()
async def gear_rule(dut):
    """The settle rule at its edges: early density 37.5 and 62.5 % in, one more out; never the first window."""
    setup = settings()
    kp = setup["kp"] << 7
    limit = {GEAR_ACQ: 2 * kp, GEAR_MID: kp // 2}[setup["gear"]]
    cases = [(11, 0, False, False), (12, 0, False, True), (20, 0, False, True), (21, 0, False, False),
             (16, limit, False, False), (16, limit - 1, False, True), (16, 0, True, False)]
    for total, moved, first, settles in cases:
        await start(dut, setup)
        await step(dut, total % 2)
        await step(dut, total % 2)
        early = value(dut.u_filter.early_i)
        await preset_window(dut, total - early, moved)
        if first:
            dut.u_filter.first_q.value = 1
            await Timer(1, unit="ns")
        assert value(dut.u_filter.settled) == int(settles), f"early {total} of 32, moved {moved}"
        await step(dut, 0)
        assert value(dut.u_filter.pending_q) == int(settles), f"early {total} of 32, moved {moved}"


@cocotb.test()
async def gear_shift_clamp(dut):
    """A loaded mean far above the integral is held at its bound: the word moves by 4 K_P from
    ACQ (16 K_P bound, 16 to 4 K_P step) and 5 K_P from MID (8 K_P bound, 4 to 1 K_P step)."""
    setup = settings()
    kp = setup["kp"] << 7
    await start(dut, setup)
    await step(dut, 0)
    await step(dut, 0)
    await preset_window(dut, 16, 0)
    dut.u_filter.word_sum_q.value = (value(dut.u_filter.integ_q) + 100 * kp) * (WINDOW - 1)
    await step(dut, 0)
    assert value(dut.u_filter.apply)
    old_gear = value(dut.gear_o)
    before = filter_state(dut)
    await step(dut, 0)
    assert shift_steps(dut, before) == {GEAR_ACQ: 4.0, GEAR_MID: 5.0}[old_gear]
    assert value(dut.gear_o) == old_gear + 1


# ---------------------------------------------------------------- LMS
async def run_lms(dut, setup, decide, cycles):
    """Decide each edge from the codes it used; return every change of the trims."""
    await start(dut, setup)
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
    setup = settings()
    longer = value(dut.TrimIncreasesDelay)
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
        trims = await run_lms(dut, setup, decide, 3000)
        moved = [b[line] - a[line] for a, b in zip(trims, trims[1:]) if b[line] != a[line]]
        assert len(moved) >= 5, f"{name}: only {len(moved)} trim steps"
        assert all(step == direction for step in moved), f"{name}: steps {moved}"


@cocotb.test()
async def lms_coarse_and_fail(dut):
    setup = settings()
    ends = value(dut.TrimEndUpdates)
    lms = dut.u_lms_f
    await start(dut, setup)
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
    assert failed_at is not None, f"cal_fail never set, trims {history[-5:]}"
    assert history[-1] == 0 and value(dut.cal_fail_o) == 1

    # fine walks to its end, then the coarse trim steps and the fine trim recentres
    assert coarse == sorted(coarse, reverse=True)
    assert coarse[0] == setup["trim_f"] >> 5 and coarse[-1] == 0
    for k in range(1, len(history)):
        if coarse[k] != coarse[k - 1]:
            assert fine[k - 1] == 0 and fine[k] == 16 and coarse[k] == coarse[k - 1] - 1

    # a restart reloads the trims and clears the failure
    dut.run_i.value = 0
    await step(dut, 0)
    assert value(dut.cal_fail_o) == 0
    assert (value(dut.trim_f_o), value(dut.trim_r_o)) == (setup["trim_f"], setup["trim_r"])


@cocotb.test()
async def lms_held(dut):
    setup = settings()
    trims = await run_lms(dut, setup, lambda q, r: q < 8, 6000)
    assert len(trims) == 1, f"trims moved with cal_enable_i low: {trims}"


@cocotb.test()
async def lms_integer_freeze(dut):
    setup = settings()
    rng = random.Random(11)
    trims = await run_lms(dut, setup, lambda q, r: rng.random() < (0.2 if q or r else 0.8), 4000)
    assert len(trims) == 1, f"trims moved on an integer channel: {trims}"
    assert value(dut.u_lms_f.spread_o) == 0 and value(dut.u_lms_r.spread_o) == 0


# ---------------------------------------------------------------- K_P regulator against the model
@cocotb.test()
async def regulator_matches_model(dut):
    """K_P, the probe and the word in TRACK, ld by ld, against the model's regulator and filter.

    The decisions follow the probe for two windows (K_P falls), are random for two (K_P rises)
    and all early for one (K_P holds).
    """
    import sys

    sys.path.insert(0, str(ROOT))
    from boxtick import model as m
    from boxtick.model_logic import KP_DELAY, KpRegulator, LoopFilter

    setup = settings()
    await start(dut, setup)
    kp = setup["kp"]
    regulator = KpRegulator(kp)
    loop = LoopFilter(setup["word"], kp / 16, "track", shifting=False)
    pipe, probe = [kp] * KP_DELAY, 0

    def model_edge(early):
        nonlocal pipe, probe
        loop.kp = pipe[0] / 16
        word = loop.step(early, probe)
        probe = regulator.probe
        regulator.step(True, early)
        pipe = pipe[1:] + [regulator.kp16]
        return word

    # the first running edge steps the integral with the decision held in reset
    model_edge(False)
    rng = random.Random(23)
    kps = []
    for cycle in range(5 * m.REG_WINDOW + 8):
        phase = cycle // m.REG_WINDOW
        old, older = (regulator.lfsr >> 3) & 1, (regulator.lfsr >> 4) & 1
        if phase < 2:
            early = bool(old) if old == older else rng.random() < 0.5
        elif phase < 4:
            early = rng.random() < 0.5
        else:
            early = True
        await step(dut, early)
        assert value(dut.kp_o) == regulator.kp16, f"K_P at ld {cycle}"
        rtl_probe = value(dut.gen_regulator.u_regulator.probe_o)
        assert {0: 0, 1: 1, 3: -1}[rtl_probe] == regulator.probe, f"probe at ld {cycle}"
        assert value(dut.word_o) == model_edge(early), f"word at ld {cycle}"
        kps.append(regulator.kp16)

    moves = [b - a for a, b in zip(kps, kps[1:]) if b != a]
    assert len(moves) == 4 and moves[0] < 0 and moves[1] < 0 and moves[2] > 0 and moves[3] > 0, moves


# ---------------------------------------------------------------- co-simulation wrapper
COSIM_FIELDS = [("band", 40, 6), ("fine", 30, 10), ("mod", 27, 3), ("nr", 24, 3), ("nf", 19, 5),
                ("trim_r", 11, 8), ("trim_f", 3, 8), ("gear", 1, 2), ("dco_fast", 0, 1)]


@cocotb.test()
async def cosim_vectors(dut):
    def parameter(name):
        return int(getattr(dut, name).value)

    nint, hold = parameter("Nint"), parameter("HoldCycles")
    shift, frozen = parameter("ShiftAfter"), parameter("FreezeLines")
    preset = {"band": parameter("BandPreset"), "fine": parameter("WordPreset") >> 5, "mod": nint - 12,
              "nr": 0, "nf": 0, "trim_r": parameter("TrimRPreset"), "trim_f": parameter("TrimFPreset"),
              "gear": parameter("GearPreset"), "dco_fast": 1}

    def fields():
        assert dut.out_hi_o.value.is_resolvable and dut.out_lo_o.value.is_resolvable
        word = (value(dut.out_hi_o) << 19) | value(dut.out_lo_o)
        return {name: (word >> low) & ((1 << width) - 1) for name, low, width in COSIM_FIELDS}

    # no reset edge yet: the wrapper must still drive the presets
    dut.in_i.value = 0b100
    await Timer(1, unit="ns")
    assert fields() == preset
    dut.in_i.value = 0b000
    await Timer(10, unit="ns")
    assert fields() == preset
    dut.in_i.value = 0b100
    await Timer(10, unit="ns")
    assert fields() == preset, "outputs left the presets before the first ld"

    loop = dut.u_preset.u_loop
    gears = []
    for edge in range(1, 200):
        early = edge % 2
        dut.in_i.value = (1 << 2) | (early << 1)
        await Timer(10, unit="ns")
        dut.in_i.value = (1 << 2) | (early << 1) | 1
        await Timer(10, unit="ns")
        now = fields()
        assert now["dco_fast"] == int(edge < hold), f"dco_fast at ld {edge}"
        assert value(dut.run) == int(edge >= hold), f"run at ld {edge}"
        for name in ("fine", "mod", "nr", "nf", "trim_r", "trim_f", "gear"):
            wanted = 0 if frozen and name in ("nr", "nf") else value(getattr(loop, f"{name}_o"))
            assert now[name] == wanted, f"{name} at ld {edge}"
        assert now["band"] == preset["band"]
        gears.append(now["gear"])

    # the shift fires ShiftAfter ld edges after run and applies on a decision towards the mean
    if shift:
        changed = next(edge for edge, (a, b) in enumerate(zip(gears, gears[1:]), start=2) if a != b)
        assert gears[changed - 2] == preset["gear"] and gears[changed - 1] == preset["gear"] + 1
        assert hold + shift + 1 <= changed <= hold + shift + 2, f"gear moved at ld {changed}"
    else:
        assert gears[: WINDOW] == [preset["gear"]] * WINDOW


# ---------------------------------------------------------------- pytest entry points
def run(tmp_path, testcase, top="boxtick_loop", parameters=None, **setup):
    sources = ([COSIM, PRESET] if top == "loop_cosim" else []) + RTL
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=top, build_dir=tmp_path, parameters=parameters or {},
                 timescale=("1ns", "1ps"), always=True)
    runner.test(test_module="test_rtl_units", hdl_toplevel=top, testcase=testcase, build_dir=tmp_path,
                plusargs=[f"+{name}={number}" for name, number in setup.items()])


def test_reset(tmp_path):
    run(tmp_path, "reset_outputs", word=14389, nint=16, gear=GEAR_MID)


@pytest.mark.parametrize("nfrac", [59000, 1000, 65535])
def test_modulator(tmp_path, nfrac):
    run(tmp_path, "modulator_pipeline", nint=15, nfrac=nfrac)


def test_modulator_restart(tmp_path):
    run(tmp_path, "modulator_restart", nint=15, nfrac=59000, word=14389, hold=0)


@pytest.mark.parametrize("word", [14389, 0, 32767])
def test_fine_dither(tmp_path, word):
    run(tmp_path, "fine_dither_mean", word=word)


@pytest.mark.parametrize("gear", [GEAR_ACQ, GEAR_MID, GEAR_TRACK])
@pytest.mark.parametrize("kp", [160, 93])
def test_gear_steps(tmp_path, gear, kp):
    run(tmp_path, "gear_steps", gear=gear, kp=kp, word=14389)


TRACK_ROW = "GearTrack: {p_step, i_step} = {kp, kp >>> 6};"
TRACK_MUTANTS = {
    "both steps": (TRACK_ROW, TRACK_ROW.replace("{kp, kp >>> 6}", "{kp <<< 1, kp >>> 5}")),
    "proportional": (TRACK_ROW, TRACK_ROW.replace("{kp, kp >>> 6}", "{kp <<< 1, kp >>> 6}")),
    "integral": (TRACK_ROW, TRACK_ROW.replace("{kp, kp >>> 6}", "{kp, kp >>> 5}")),
}


@pytest.mark.parametrize("mutant", sorted(TRACK_MUTANTS))
def test_track_steps_catch_doubling(tmp_path, mutant):
    """A filter with a TRACK step twice the design's must fail the exact-step check."""
    source = (ROOT / "rtl" / "loop_filter.sv").read_text()
    before, after = TRACK_MUTANTS[mutant]
    assert source.count(before) == 1, f"{mutant}: the line to double was not found"
    copy = tmp_path / "mutant" / "loop_filter.sv"
    copy.parent.mkdir()
    copy.write_text(source.replace(before, after))
    runner = get_runner("icarus")
    sources = [copy if path.name == "loop_filter.sv" else path for path in RTL]
    runner.build(sources=sources, hdl_toplevel="boxtick_loop", build_dir=tmp_path / "build",
                 timescale=("1ns", "1ps"), always=True)
    with pytest.raises(SystemExit):
        runner.test(test_module="test_rtl_units", hdl_toplevel="boxtick_loop", testcase="gear_steps",
                    build_dir=tmp_path / "build", plusargs=[f"+gear={GEAR_TRACK}", "+kp=160"])


def test_filter_polarity(tmp_path):
    run(tmp_path, "filter_polarity", word=14389, kp=160)


@pytest.mark.parametrize("kp", [160, 93])
def test_gear_settled(tmp_path, kp):
    run(tmp_path, "gear_settled", kp=kp)


def test_gear_ramp_holds(tmp_path):
    run(tmp_path, "gear_ramp_holds")


@pytest.mark.parametrize("gear", [GEAR_ACQ, GEAR_MID])
def test_gear_rule(tmp_path, gear):
    run(tmp_path, "gear_rule", gear=gear)


@pytest.mark.parametrize("gear", [GEAR_ACQ, GEAR_MID])
def test_gear_shift_clamp(tmp_path, gear):
    run(tmp_path, "gear_shift_clamp", gear=gear)


@pytest.mark.parametrize("longer", [1, 0])
def test_lms_signs(tmp_path, longer):
    run(tmp_path, "lms_signs", parameters={"LmsThreshold": 64, "TrimIncreasesDelay": longer},
        gear=GEAR_TRACK)


def test_lms_coarse_and_fail(tmp_path):
    run(tmp_path, "lms_coarse_and_fail", parameters={"LmsThreshold": 16, "TrimEndUpdates": 4},
        gear=GEAR_TRACK)


def test_lms_held(tmp_path):
    run(tmp_path, "lms_held", parameters={"LmsThreshold": 16}, gear=GEAR_TRACK, cal=0)


def test_lms_integer_freeze(tmp_path):
    run(tmp_path, "lms_integer_freeze", parameters={"LmsThreshold": 16}, nint=16, nfrac=0,
        gear=GEAR_TRACK)


def test_regulator_matches_model(tmp_path):
    run(tmp_path, "regulator_matches_model", parameters={"RegulateKp": 1}, gear=GEAR_TRACK, kp=160)


@pytest.mark.parametrize("frozen, shift", [(0, 0), (1, 0), (0, 6)])
def test_cosim_vectors(tmp_path, frozen, shift):
    run(tmp_path, "cosim_vectors", top="loop_cosim",
        parameters={"Nint": 16, "Nfrac": 1000, "BandPreset": 37, "WordPreset": 14389,
                    "TrimRPreset": 0x8F, "TrimFPreset": 0x91, "KpPreset": 93, "GearPreset": 1,
                    "HoldCycles": 4, "ShiftAfter": shift, "FreezeLines": frozen})


# ---------------------------------------------------------------- settling wrapper
SETTLE_TIMING = {"DivDelayFs": 187309, "DivWidthFs": 2513777, "LdWidthFs": 2411113, "StartFs": 1000003}


def settle_table(folder, ppm_per_code, centre_hz):
    """A linear DCO table around the channel, written where the wrapper reads it."""
    table = [centre_hz * (1 + ppm_per_code * 1e-6 * (code - 512)) for code in range(1024)]
    (folder / "dco_table.txt").write_text("".join(f"{hz:.3f}\n" for hz in table))
    return table


def settle_run(folder, table, **parameters):
    image = folder / "tb_loop_settle.vvp"
    options = [f"-Ptb_loop_settle.{name}={number}" for name, number in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_loop_settle", *options,
                    str(SETTLE_BENCH), str(SETTLE), str(PRESET), *map(str, RTL)], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout:
        raise RuntimeError(f"settling wrapper stopped:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout.splitlines(), (folder / "settle_log.txt").read_text().splitlines()


def settle_events(lines):
    events = {"div_rise": [], "div_fall": [], "ld_rise": [], "ld_fall": [], "ld_set": []}
    for line in lines:
        words = line.split()
        if not words or words[0] == "$finish" or "$finish called" in line:
            continue
        if words[0] == "unknown":
            raise AssertionError(f"unknown output at {words[1]} fs")
        if words[0] not in events:
            raise AssertionError(f"unparsed line from the testbench: {line}")
        time = int(words[1])
        fields = dict(zip(words[2::2], map(int, words[3::2])))
        events[words[0]].append((time, fields) if fields else time)
    return events


def check_settle(events, log, table, parameters):
    div_delay, ld_delay = parameters["DivDelayFs"], parameters["LdDelayFs"]
    div_rise, ld_rise, ld_set = events["div_rise"], events["ld_rise"], events["ld_set"]
    assert div_rise[0] == parameters["StartFs"] + div_delay
    assert len(log) == len(ld_rise) == len(ld_set) >= parameters["Cycles"]

    # pulses against the parameters, exact to the femtosecond
    for k, (rise, fall) in enumerate(zip(div_rise, events["div_fall"])):
        assert fall - rise == parameters["DivWidthFs"], f"div width, cycle {k}"
    for k, ((rise, _), fall) in enumerate(zip(ld_rise, events["ld_fall"])):
        assert rise - div_rise[k] == ld_delay, f"ld delay, cycle {k}"
        assert fall - rise == parameters["LdWidthFs"], f"ld width, cycle {k}"

    # log lines against the edges, the decisions and the table
    records = []
    for k, line in enumerate(log):
        fields = line.split()
        assert len(fields) == 7, f"log line {k + 1}: {line}"
        div_fs, modulus, fine, word, gear, early = map(int, fields[:6])
        period = float(fields[6])
        assert div_fs == div_rise[k], f"log line {k + 1} names div at {div_fs}"
        assert early == ld_rise[k][1]["early"] and gear == ld_rise[k][1]["gear"], f"log line {k + 1}"
        assert fine == ld_set[k][1]["fine"] or k == 0, f"log line {k + 1}: code {fine}"
        assert abs(period - 1e15 / table[fine]) < 1e-3, f"log line {k + 1}: period {period}"
        records.append((modulus, fine, period))

    # the modulus written at one ld runs the cycle that the next div starts
    first_modulus = 12 + parameters["Nint"] - 12
    assert records[0][0] == first_modulus
    for k in range(1, len(records)):
        assert records[k][0] == 12 + ld_set[k - 1][1]["mod"], f"cycle {k} modulus"

    # each cycle is its modulus of DCO periods, the code changing at ld
    strobe = div_delay + ld_delay
    preset_period = 1e15 / table[parameters["WordPreset"] >> 5]
    for k in range(len(records) - 1):
        before = records[k - 1][2] if k else preset_period
        modulus, _, after = records[k]
        length = strobe + (modulus - strobe / before) * after
        assert abs(div_rise[k + 1] - div_rise[k] - length) <= 2.0, f"cycle {k} lasts {length} fs"
    return records


def test_settle_wrapper_timing(tmp_path):
    from test_rtl_loop import bench_figures

    figures = bench_figures()["tt"]
    nint, nfrac = 15, 59000
    centre = (nint + nfrac / 65536) * 50e6
    table = settle_table(tmp_path, figures["fine_step_ppm"], centre)
    parameters = dict(SETTLE_TIMING, Nint=nint, Nfrac=nfrac, WordPreset=16384 + 77, GearPreset=GEAR_MID,
                      HoldCycles=4, ShiftAfter=5, Cycles=300,
                      LdDelayFs=round(figures["ld_delay_periods"] * 1e15 / centre))
    lines, log = settle_run(tmp_path, table, **parameters)
    records = check_settle(settle_events(lines), log, table, parameters)

    moduli = [modulus for modulus, _, _ in records]
    assert abs(sum(moduli) / len(moduli) - (nint + nfrac / 65536)) < 2.0 / len(moduli)

    # gear shift preset from the wrapper: MID until the window closes, TRACK within a window after
    gears = [int(line.split()[4]) for line in log]
    hold, shift = parameters["HoldCycles"], parameters["ShiftAfter"]
    assert set(gears[1 : hold + shift + 1]) == {GEAR_MID}, gears[: hold + shift + 2]
    entered = gears.index(GEAR_TRACK)
    assert hold + shift + 1 <= entered <= hold + shift + WINDOW + 1, f"TRACK from log line {entered + 1}"
    assert set(gears[entered:]) == {GEAR_TRACK}


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "long"])
def test_settle_wrapper_table_errors(tmp_path, damage):
    table = settle_table(tmp_path, 176.1, 795e6)
    path = tmp_path / "dco_table.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "short":
        path.write_text("\n".join(lines[:1000]) + "\n")
    elif damage == "garbled":
        path.write_text("\n".join(lines[:10] + ["0x-1"] + lines[11:]) + "\n")
    else:
        path.write_text("\n".join(lines + lines[:1]) + "\n")
    with pytest.raises(RuntimeError, match="dco_table.txt"):
        settle_run(tmp_path, table, Cycles=20, **SETTLE_TIMING, LdDelayFs=5400000)
