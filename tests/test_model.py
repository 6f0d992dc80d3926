# ----------------------------------------------------------------------------
# test_model.py  loop model blocks, loop and fits checks
# ----------------------------------------------------------------------------
import copy
import math
from pathlib import Path

import numpy as np
import pytest

from boxtick import model as m
from boxtick import model_figures as figures
from boxtick import model_noise as noise
from boxtick import model_logic as logic
from boxtick.model_logic import KpRegulator, LoopFilter, SignLms, cold_start

F_REF = 50e6
NINT, NFRAC = 15, 59000
TARGET = (NINT + NFRAC / 65536) * F_REF
T_V = 1 / TARGET
PPM = 150.0                      # ppm a DAC code of the test DCO, log-linear
CALIBRATED = 2 * 32 + 16         # trim at which both test lines hold their ideal unit delay


# ---------------------------------------------------------------- test fits
def tau(ideal, code):
    """A line whose coarse settings step by a tenth of ideal and whose fine bits add 0.5 ps a code."""
    return ideal * (0.8 + 0.1 * (code >> 5)) + 0.5e-12 * ((code & 31) - 16)


def known_fits():
    """Fits of a known loop: log-linear DCO, ideal lines calibrated at one trim, white FM noise."""
    low = 1.3e9 * 0.965 ** np.arange(64)
    high = low * math.exp(PPM * 1e-6 * 1023)
    codes = list(range(256))
    offsets = np.logspace(4, 8, 17)
    white = list(-100 - 20 * np.log10(offsets / 1e6))
    fits = {
        "corner": "test", "f_ref_hz": F_REF, "nint": NINT, "nfrac": NFRAC,
        "bands_hz": [[float(a), float(b)] for a, b in zip(low, high)],
        "band": 0, "fine_codes": [0, 1023], "fine_hz": [0.0, 0.0], "kdco_ppm": PPM,
        "div_delay_s": 200e-12, "ld_delay_s": 4.3 * T_V, "div_width_s": 2 * T_V, "ld_width_s": 4 * T_V,
        "fine_settle_s": 0.0,
        "trim_f": CALIBRATED, "trim_r": CALIBRATED, "tau_f_s": T_V / 16, "tau_r_s": 7 * T_V / 128,
        "trim_table": {"trim": codes, "tau_f_s": [tau(T_V / 16, c) for c in codes],
                       "tau_r_s": [tau(7 * T_V / 128, c) for c in codes]},
        "tap_f_s": list(100e-12 + np.arange(23) * T_V / 16),
        "tap_r_s": list(100e-12 + np.arange(8) * 7 * T_V / 128),
        "saff_offset_s": 0.0, "saff_sigma_s": 0.0, "line_jitter_s": 0.0,
        "dco_noise": {"offsets_hz": list(offsets), "sources": {"white": white}, "total": white,
                      "carrier_hz": TARGET},
        "preset_fine15": 0, "notes": [],
    }
    band = min((b for b in range(64) if low[b] <= TARGET <= high[b]),
               key=lambda b: abs(math.log(TARGET / low[b]) / (PPM * 1e-6) - 511.5))
    fits["band"] = band
    fits["fine_codes"] = [0, 256, 512, 768, 1023]
    fits["fine_hz"] = [float(low[band] * math.exp(PPM * 1e-6 * c)) for c in fits["fine_codes"]]
    fits["preset_fine15"] = int(round(m.Tuning(fits).word(band, TARGET)))
    return m.check_fits(fits)


@pytest.fixture(scope="module")
def fits():
    return known_fits()


# ---------------------------------------------------------------- blocks
def test_fine_dither_mean_and_pattern():
    word = 500 * 32 + 8
    codes, accumulator = [], 0
    for _ in range(32):
        code, accumulator = m.fine_dither(word, accumulator)
        codes.append(code)
    assert codes.count(501) == 8 and codes.count(500) == 24
    assert np.mean(codes) == pytest.approx(word / 32)


def test_fine_dither_holds_the_top_code():
    assert m.fine_dither(m.WORD_MAX, 31)[0] == m.FINE_MAX


def test_modulator_residue_and_carry():
    accumulator, residues, carries = 0, [], []
    for _ in range(8):
        carry, accumulator = m.modulator(accumulator, 16384, 0)
        residues.append(accumulator / m.FRACTION)
        carries.append(carry)
    assert residues[:4] == [0.25, 0.5, 0.75, 0.0]
    assert carries == [0, 0, 0, 1, 0, 0, 0, 1]


def test_modulator_mean_with_dither():
    accumulator, state, total = 0, m.LFSR_SEED, 0
    cycles = 65535
    for _ in range(cycles):
        carry, accumulator = m.modulator(accumulator, NFRAC, state & 1)
        state = m.lfsr_next(state)
        total += carry
    assert total / cycles == pytest.approx((NFRAC + 0.5) / m.FRACTION, abs=2 / cycles)


def test_lfsr_is_maximal():
    state, period = m.lfsr_next(m.LFSR_SEED), 1
    while state != m.LFSR_SEED:
        state = m.lfsr_next(state)
        period += 1
    assert period == 65535


def test_mapper_codes_and_vernier():
    assert m.mapper(0) == (0, 0, 0, 0)
    assert m.mapper(65535) == (16, 0, 16, 0)
    assert m.mapper(13 * 512) == (6, 5, 1, 5)
    for code in range(129):
        nf, nr, q, r = m.mapper(min(code * 512, 65535))
        added = nf * T_V / 16 - nr * 7 * T_V / 128
        assert added == pytest.approx(q * 8 * T_V / 128 + r * T_V / 128)


def test_reference_time_and_dco_hz(fits):
    assert m.reference_time(3, F_REF, 1e-9) == pytest.approx(1e-9 + 3 / F_REF)
    tuning = m.Tuning(fits)
    band = fits["band"]
    assert m.dco_hz(tuning, band, 512) == pytest.approx(fits["fine_hz"][2])


def test_saff_decides_early_below_its_offset():
    assert m.saff(-2e-12, 0.0) and not m.saff(2e-12, 0.0)
    assert m.saff(-2e-12, -1e-12) and not m.saff(-2e-12, -3e-12)
    assert not m.saff(-2e-12, -1e-12, noise_s=1.5e-12)


def test_tuning_log_linear_and_gain(fits):
    tuning = m.Tuning(fits)
    band = fits["band"]
    ratio = tuning.hz(band, 600) / tuning.hz(band, 400)
    assert math.log(ratio) == pytest.approx(200 * PPM * 1e-6, rel=1e-9)
    assert tuning.slope_ppm(band, 512) == pytest.approx((math.exp(256 * PPM * 1e-6) - 1) / 256 * 1e6, rel=1e-6)
    steep = m.Tuning(fits, gain=1.2)
    assert math.log(steep.hz(band, 600) / steep.hz(band, 400)) == pytest.approx(1.2 * math.log(ratio))
    assert tuning.hz(band, 0) == pytest.approx(fits["bands_hz"][band][0])
    other = (band + 5) % 64
    assert tuning.hz(other, 1023) == pytest.approx(fits["bands_hz"][other][1])


def test_tuning_gives_every_band_the_fitted_curve(fits):
    curved = copy.deepcopy(fits)
    band = curved["band"]
    low, high = curved["bands_hz"][band]
    curved["fine_codes"] = [0, 256, 1023]
    curved["fine_hz"] = [low, low * (high / low) ** 0.5, high]
    tuning = m.Tuning(curved)
    other = (band + 5) % 64
    other_low, other_high = curved["bands_hz"][other]
    assert tuning.hz(band, 256) == pytest.approx(low * (high / low) ** 0.5)
    assert tuning.hz(other, 256) == pytest.approx(other_low * (other_high / other_low) ** 0.5)
    assert tuning.hz(other, 1023) == pytest.approx(other_high)


def test_trim_curve_fits_each_coarse_setting(fits):
    curve = m.trim_curve(fits["trim_table"], "f")
    assert curve[CALIBRATED] == pytest.approx(T_V / 16)
    assert curve[5 * 32 + 3] == pytest.approx(tau(T_V / 16, 5 * 32 + 3))
    assert m.unit_delay(fits["trim_table"], "r", 7 * 32 + 31) == pytest.approx(tau(7 * T_V / 128, 255))


def test_trim_curve_from_sparse_codes_keeps_coarse_offsets():
    codes = [0, 5, 64, 128, 192, 255]
    table = {"trim": codes, "tau_f_s": [tau(T_V / 16, c) for c in codes], "tau_r_s": [tau(T_V / 20, c) for c in codes]}
    curve = m.trim_curve(table, "f")
    assert curve[96 + 16] == pytest.approx(tau(T_V / 16, 96 + 16), rel=1e-9)


def test_trim_curve_from_one_code_a_setting_passes_its_anchor():
    codes = [0, 64, 128, 192, 255]
    table = {"trim": codes, "tau_f_s": [tau(T_V / 16, c) for c in codes], "tau_r_s": [tau(T_V / 20, c) for c in codes]}
    curve = m.trim_curve(table, "f", (100, 1.01 * tau(T_V / 16, 100)))
    assert curve[100] == pytest.approx(1.01 * tau(T_V / 16, 100))
    assert curve[128] == pytest.approx(tau(T_V / 16, 128))
    assert curve[96] == pytest.approx(curve[64] + (curve[100] - curve[64]) * 32 / 36)


def test_trim_curve_refuses_a_falling_fine_slope(fits):
    table = copy.deepcopy(fits["trim_table"])
    table["tau_f_s"] = [tau(T_V / 16, c) - 1e-12 * (c & 31) for c in table["trim"]]
    with pytest.raises(m.FitsError):
        m.trim_curve(table, "f")


def test_line_delay_scales_with_the_unit_delay():
    taps = 100e-12 + np.arange(23) * 80e-12
    assert m.line_delay(taps, 80e-12, 80e-12, 10) == pytest.approx(900e-12)
    assert m.line_delay(taps, 80e-12, 88e-12, 10) == pytest.approx(980e-12)


def test_kp_from_gain_scaling_and_clamp():
    assert m.kp_from_gain(30, 176) == round(30 / (176 / 32) * 16)
    assert m.kp_from_gain(60, 176) == round(60 / (176 / 32) * 16)
    assert m.kp_from_gain(30, 50) == m.kp_from_gain(30, 100)
    assert m.kp_from_gain(30, 400) == m.kp_from_gain(30, 280)


# ---------------------------------------------------------------- plant
def test_plant_latches_the_modulus_one_cycle_later(fits):
    plant = m.Plant(fits, noise=False)
    counts = [plant.cycle(fits["band"], 500, mod, 0, 0, CALIBRATED, CALIBRATED)["dco_cycles"]
              for mod in (3, 5, 1, 7, 0)]
    assert counts == [15, 15, 17, 13, 19]


def test_plant_period_follows_the_fine_code(fits):
    plant = m.Plant(fits, noise=False, codes=(fits["band"], 500))
    times = [plant.cycle(fits["band"], 500, 3, 0, 0, CALIBRATED, CALIBRATED)["time_s"] for _ in range(4)]
    assert np.diff(times)[-1] == pytest.approx(15 / plant.dco_hz(fits["band"], 500), rel=1e-9)
    faster = [plant.cycle(fits["band"], 600, 3, 0, 0, CALIBRATED, CALIBRATED)["time_s"] for _ in range(3)]
    assert np.diff(faster)[-1] == pytest.approx(15 / plant.dco_hz(fits["band"], 600), rel=1e-9)
    assert np.diff(faster)[-1] < np.diff(times)[-1]


def test_plant_prescaler_counts_dco_edges(fits):
    plant = m.Plant(fits, noise=False)
    for _ in range(10):
        result = plant.cycle(fits["band"], 500, 4, 0, 0, CALIBRATED, CALIBRATED)
    wraps, phase = plant.prescaler(result["time_s"] - fits["div_delay_s"])
    assert 16 * wraps + phase == 1 + 10 * 16
    assert m.Plant.johnson_bits(8) == 0xFF and m.Plant.johnson_bits(12) == 0xF0


def test_plant_reference_stops_and_returns(fits):
    plant = m.Plant(fits, noise=False)
    plant.cycle(fits["band"], 500, 3, 0, 0, CALIBRATED, CALIBRATED)
    plant.set_ref(None)
    stopped = [plant.cycle(fits["band"], 500, 3, 0, 0, CALIBRATED, CALIBRATED) for _ in range(3)]
    assert all(math.isnan(result["dt_s"]) for result in stopped)
    assert len({result["early"] for result in stopped}) == 1
    plant.set_ref(F_REF)
    back = [plant.cycle(fits["band"], 500, 3, 0, 0, CALIBRATED, CALIBRATED) for _ in range(4)]
    assert math.isfinite(back[-1]["dt_s"])


@pytest.mark.parametrize("offset", [10e-12, -10e-12])
def test_plant_detector_threshold_sits_at_its_offset(fits, offset):
    shifted = copy.deepcopy(fits)
    shifted["saff_offset_s"] = offset
    plant = m.Plant(shifted, noise=False)
    code = int(round(plant.tuning.word(fits["band"], 16 * F_REF) / 32))
    plant.cycle(fits["band"], code, 4, 0, 0, CALIBRATED, CALIBRATED)
    plant.place_reference(1e-12, 0, CALIBRATED)
    result = plant.cycle(fits["band"], code, 4, 0, 0, CALIBRATED, CALIBRATED)
    assert abs(result["dt_s"] - 1e-12) < 5e-12
    assert result["early"] == (offset > 0)


def test_plant_cancels_the_residue_of_the_right_edge(fits):
    channel = figures.Channel(fits, NINT, NFRAC, 30.0)
    run = figures.run_loop(fits, channel, 300, noise_on=False, kp16=1)
    code_move = channel.ppm_code * 1e-6 / F_REF

    # The word's rounding leaves a drift of a few ppm that K_P = 1/16 LSB barely corrects.
    cycles = np.arange(299)
    left = run["dt"][1:] - np.polyval(np.polyfit(cycles, run["dt"][1:], 1), cycles)
    assert np.ptp(left) < 1.5 * (T_V / 128 + code_move)

    # the same loop with the lines frozen carries the whole residue
    frozen = copy.deepcopy(fits)
    frozen["tap_f_s"] = [frozen["tap_f_s"][0] + 1e-18 * n for n in range(23)]
    frozen["tap_r_s"] = [frozen["tap_r_s"][0] + 1e-18 * n for n in range(8)]
    run = figures.run_loop(frozen, channel, 300, noise_on=False, kp16=1)
    assert np.ptp(run["dt"][1:]) > 0.8 * T_V


# ---------------------------------------------------------------- PI filter
def test_loop_filter_track_steps_are_exact():
    kp = 7.5
    loop = LoopFilter(10000, kp, "track")
    assert loop.step(early=False) == round(10000 + kp)
    assert loop.integral == pytest.approx(10000 + kp / 64)
    assert loop.step(early=True) == round(10000 + kp / 64 - kp)
    assert loop.integral == pytest.approx(10000)


@pytest.mark.parametrize("probe", [1, -1])
def test_loop_filter_probe_moves_the_word_alone(probe):
    plain, probed = LoopFilter(10000, 7.5, "track"), LoopFilter(10000, 7.5, "track")
    assert probed.step(early=False, probe=probe) - plain.step(early=False) == round(2 * 7.5 * probe)
    assert probed.integral == plain.integral


def test_loop_filter_acq_steps():
    loop = LoopFilter(10000, 4.0, "acq16")
    assert loop.step(early=True) == 10000 - 64
    assert loop.integral == pytest.approx(10000 - 4)


def test_loop_filter_shifts_on_a_settled_balanced_window():
    loop = LoopFilter(10000, 4.0, "acq16")

    # a gear's first window only sets the reference, however well it settled
    for index in range(m.GEAR_WINDOW):
        loop.step(early=bool(index % 2))
    assert not loop.pending and loop.reference == pytest.approx(10002.0)
    words = [loop.step(early=bool(index % 2)) for index in range(m.GEAR_WINDOW)]
    assert loop.pending and loop.load == pytest.approx(np.mean(words))

    # the shift waits for a decision that pushes towards the loaded mean
    loop.step(early=True)
    assert loop.gear == "acq16" and loop.pending
    # the shift ld's word still comes from ACQ, and the integral takes the mean alone
    assert loop.step(early=False) == 10000 - 4 + 64
    assert loop.gear == "mid4" and not loop.pending and loop.first
    assert loop.integral == pytest.approx(np.mean(words))

    # MID's steps (4 K_P and K_P/4) begin on the next ld
    assert loop.step(early=False) == round(np.mean(words) + 16)
    assert loop.integral == pytest.approx(np.mean(words) + 1.0)


def test_loop_filter_unbalanced_window_is_not_settled():
    settled = [True, False] * 16
    loop = LoopFilter(10000, 4.0, "mid4")
    for early in settled + [True, False] * 11 + [False] * 10:
        loop.step(early=early)
    assert not loop.pending
    loop = LoopFilter(10000, 4.0, "mid4")
    for early in settled + [True, False] * 16:
        loop.step(early=early)
    assert loop.pending


# ---------------------------------------------------------------- sign-LMS
@pytest.mark.parametrize("late_on_large", [True, False])
@pytest.mark.parametrize("line", ["f", "r"])
def test_sign_lms_steps_each_trim_the_right_way(line, late_on_large):
    lms = SignLms(line, m.TRIM_RESET)
    top = 16 if line == "f" else 8
    codes = [(index * 5) % top for index in range(6000)]
    for index in range(1, len(codes)):
        large = codes[index - 1] > (top - 1) / 2
        lms.step(True, not large if late_on_large else large, codes[index])

    # late decisions on large codes ask for a shorter tau_f, or a longer tau_r
    longer = (line == "r") == late_on_large
    assert (lms.trim > m.TRIM_RESET) if longer else (lms.trim < m.TRIM_RESET)


# ---------------------------------------------------------------- K_P regulation
def probed_decisions(regulator, windows, sigma, probe_s, share=0.75, sign=1, seed=3):
    """Drive the regulator with decisions of an edge that carries its probe: x + probe, x Gaussian."""
    rng = np.random.default_rng(seed)
    for _ in range(windows * m.REG_WINDOW + 1):
        old, older = [2 * ((regulator.lfsr >> bit) & 1) - 1 for bit in (3, 4)]
        moved = probe_s * (share * old + (1 - share) * older)
        regulator.step(True, bool(sign * (rng.normal(0, sigma) - moved) < 0))
    return regulator


def expected_count(sigma, probe_s):
    """A window's expected count: half its cycles have s_3 = s_4, and the edge then carries the
    whole probe, so each counts 2 Phi(probe/sigma) - 1 on average."""
    return m.REG_WINDOW / 2 * math.erf(probe_s / (sigma * math.sqrt(2)))


def test_probe_lfsr_is_maximal_and_unlike_the_modulator():
    state, period = m.probe_lfsr_next(m.PROBE_SEED), 1
    while state != m.PROBE_SEED:
        state = m.probe_lfsr_next(state)
        period += 1
    assert period == (1 << 17) - 1
    probe, dither = m.PROBE_SEED, m.LFSR_SEED
    products = []
    for _ in range(1 << 14):
        products.append((2 * (probe & 1) - 1) * (2 * (dither & 1) - 1))
        probe, dither = m.probe_lfsr_next(probe), m.lfsr_next(dither)
    assert abs(np.mean(products)) < 4 / math.sqrt(len(products))


def test_regulator_recovers_a_known_detector_gain():
    sigma, probe = 5e-12, 1e-12
    regulator = probed_decisions(KpRegulator(160), 96, sigma, probe)
    totals = [total for total, _, _ in regulator.windows]
    assert np.mean(totals) == pytest.approx(expected_count(sigma, probe), rel=0.04)
    k_bb = 2 * np.mean(totals) / m.REG_WINDOW / probe
    assert k_bb == pytest.approx(math.sqrt(2 / math.pi) / sigma, rel=0.05)


@pytest.mark.parametrize("sigma, lowered", [(2e-12, True), (40e-12, False)])
def test_regulator_lowers_kp_on_high_gain_and_raises_it_on_low(sigma, lowered):
    regulator = probed_decisions(KpRegulator(160), 8, sigma, 1e-12)
    moves = np.diff([kp for _, _, kp in regulator.windows] + [regulator.kp16])
    assert np.all(moves < 0) if lowered else np.all(moves > 0)
    kp = 160
    for _ in range(8):
        kp += -(kp // 32) if lowered else kp // 32
    assert regulator.kp16 == kp


def test_regulator_with_a_swapped_decision_runs_the_wrong_way():
    regulator = probed_decisions(KpRegulator(160), 8, 2e-12, 1e-12, sign=-1)
    assert regulator.kp16 > 160 and np.mean([total for total, _, _ in regulator.windows]) < 0


def test_regulator_holds_kp_on_unbalanced_windows_and_within_its_bounds():
    held = KpRegulator(160)
    for _ in range(4 * m.REG_WINDOW + 1):
        held.step(True, True)
    assert held.kp16 == 160 and len(held.windows) == 4
    low = probed_decisions(KpRegulator(160), 80, 1e-12, 1e-12)
    high = probed_decisions(KpRegulator(160), 60, 1e-9, 1e-12)
    assert low.kp16 == 160 >> m.KP_FLOOR_SHIFT and high.kp16 == 160 << m.KP_CEILING


def test_regulator_probe_and_restart():
    regulator = KpRegulator(160, 100)
    assert regulator.probe == 0 and regulator.kp16 == 100
    regulator.step(True, False)
    bits = regulator.lfsr & 3
    assert regulator.probe == {0: 0, 3: 0, 1: 1, 2: -1}[bits]
    regulator.step(False, False)
    assert regulator.probe == 0 and regulator.kp16 == 160 and regulator.lfsr == m.PROBE_SEED


def test_regulated_loop_holds_the_gain_of_a_known_loop(fits):
    """On white FM the regulator's sigma_t and the jitter transfer's agree, at the target's bandwidth."""
    channel = figures.Channel(fits, NINT, NFRAC, 50.0)
    regulated = figures.converge(fits, channel, seed=1, cycles=40 * m.REG_WINDOW)
    assert regulated["slips"] == 0 and regulated["kp16"] != channel.kp16
    step_s = channel.local_ppm / 32 * 1e-6 / F_REF
    gain = math.sqrt(2 / math.pi) / regulated["sigma_t"] * regulated["kp16"] / 16 * step_s
    assert gain == pytest.approx(2 * m.REG_TARGET / m.REG_WINDOW, rel=0.15)


# ---------------------------------------------------------------- TRACK runs
def noisy(fits):
    """The known fits with detector and line noise, so that every draw of the plant is taken."""
    return dict(fits, saff_sigma_s=0.3e-12, line_jitter_s=0.2e-12)


def test_track_run_repeats_the_reference_loop_exactly(fits):
    fits = noisy(fits)
    for nint, nfrac in ((NINT, NFRAC), (16, 0)):
        channel = figures.Channel(fits, nint, nfrac, 50.0)
        cycles = 3 * m.REG_WINDOW + 100
        reference = figures.run_loop(fits, channel, cycles, seed=5, regulate=True)
        run = figures.TrackRun(fits, channel, seed=5)
        run.advance(cycles - 1)
        fast = run.arrays()
        for key in ("dt", "code", "word", "time", "edges"):
            assert np.array_equal(fast[key], reference[key]), key
        regulator = reference["logic"].regulator
        assert run.windows == regulator.windows and len(run.windows) == 3
        assert run.kp16 == regulator.kp16 != channel.kp16
        assert run.slips == 0 == reference["slips"]


def test_track_run_continues_as_one_run(fits):
    fits = noisy(fits)
    channel = figures.Channel(fits, NINT, NFRAC, 50.0)
    whole = figures.TrackRun(fits, channel, seed=2)
    whole.advance(3000)
    pieces = figures.TrackRun(fits, channel, seed=2)
    pieces.advance(1000, record=False)
    pieces.clear()
    pieces.advance(1200)
    pieces.advance(800)
    assert np.array_equal(pieces.arrays()["time"], whole.arrays()["time"][1001:])
    assert np.array_equal(pieces.arrays()["edges"], whole.arrays()["edges"][1001:])


def test_track_run_stops_at_its_first_slip(fits):
    channel = figures.Channel(fits, NINT, NFRAC, 50.0)
    channel.word += 20 * 32          # 3,000 ppm fast, beyond what K_P = 1/16 LSB can pull in
    run = figures.TrackRun(fits, channel, seed=1, kp16=1)
    run.advance(5000)
    first = run.slipped_at
    assert first is not None and 20 < first < 5000 and run.cycles == first + 1
    assert len(run.record["time"]) == first + 1
    assert figures.run_loop(fits, channel, first, kp16=1, regulate=True)["slips"] == 0
    assert figures.run_loop(fits, channel, first + 1, kp16=1, regulate=True)["slips"] == 1
    run.advance(100)
    assert run.cycles == first + 1
    assert f"cycle {first}" in run.stopped("regulated run")


def test_transfer_tones_pass_the_loops_band(fits):
    channel = figures.Channel(fits, NINT, NFRAC, 50.0)
    kp16 = figures.converge(fits, channel, seed=1, cycles=(figures.SIGMA_WINDOWS + 1) * m.REG_WINDOW)["kp16"]
    gains, slipped = figures.measured_transfer(fits, channel, [50e3, 10e6], 3e-12, cycles=8192, kp16=kp16)
    assert slipped is None and gains[0] > 0.8 and gains[1] < 0.2


class ToneRun:
    """A stand-in for a regulated run whose edges carry a known sinusoidal time error."""

    def __init__(self, fits, amplitude_s, frequency_hz):
        self.channel = figures.Channel(fits, NINT, NFRAC, 50.0)
        self.amplitude, self.frequency = amplitude_s, frequency_hz
        self.record, self.slips = {"time": []}, 0

    def advance(self, cycles):
        self.cycles = cycles

    def arrays(self):
        edges = np.cumsum(np.full(self.cycles, 16))
        index = np.arange(self.cycles)
        time = edges / self.channel.target + self.amplitude * np.sin(2 * math.pi * self.frequency / F_REF * index)
        return {"time": time, "edges": edges}


def test_output_jitter_of_a_known_tone(fits):
    jitter, slips = figures.output_jitter(ToneRun(fits, 10e-12, 1e6), cycles=1 << 15)
    assert slips == 0 and jitter == pytest.approx(10e-12 / math.sqrt(2), rel=0.03)
    outside, _ = figures.output_jitter(ToneRun(fits, 10e-12, 3e3), cycles=1 << 15)
    assert outside < 2e-12


def test_analyse_voids_a_slipping_channel_at_once(fits):
    loud = garble(fits, lambda f: f["dco_noise"].update(
        sources={"white": [x + 40 for x in f["dco_noise"]["total"]]},
        total=[x + 40 for x in f["dco_noise"]["total"]]))
    channel = figures.Channel(loud, NINT, NFRAC, 50.0)
    result = figures.analyse(loud, channel, 1)
    assert result["slips"] == 1 and "bw" not in result
    assert "converging run (stopped at its first slip, cycle" in result["slipped"]
    assert int(result["slipped"].rstrip(")").split("cycle ")[1]) < m.REG_WINDOW


def test_slips_are_counted_both_ways(fits):
    plant = m.Plant(fits, noise=False)
    code = int(round(plant.tuning.word(fits["band"], TARGET) / 32))
    for _ in range(20):
        plant.cycle(fits["band"], code, 3, 0, 0, CALIBRATED, CALIBRATED)
    settled = plant.slips
    fast = [plant.cycle(fits["band"], min(code + 400, 1023), 3, 0, 0, CALIBRATED, CALIBRATED) for _ in range(60)]
    assert plant.missed > 0 and plant.slips > settled
    slow = m.Plant(fits, noise=False)
    for _ in range(60):
        slow.cycle(fits["band"], max(code - 400, 0), 4, 0, 0, CALIBRATED, CALIBRATED)
    assert slow.extra > 0


def test_model_imports_no_loop_module():
    import subprocess
    import sys
    probe = ("import sys, boxtick.model; "
             "assert not {'boxtick.model_logic', 'boxtick.model_figures'} & set(sys.modules)")
    subprocess.run([sys.executable, "-c", probe], check=True, cwd=Path(__file__).resolve().parents[1])


# ---------------------------------------------------------------- linearised loop
def test_bandwidth_of_a_first_order_response():
    grid = noise.GRID
    corner, peaking = noise.bandwidth(grid, 1 / (1 + 1j * grid / 700e3))
    assert corner == pytest.approx(700e3, rel=0.01) and peaking == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("gain", [0.01, 0.02])
def test_loop_bandwidth_matches_the_textbook_first_order_loop(gain):
    ppm_per_word = 1.0
    p_word = gain / (1 / F_REF * ppm_per_word * 1e-6)
    transfer, _ = noise.transfers(noise.GRID, f_ref=F_REF, k_bb=1.0, p_word=p_word, i_word=0.0,
                                  ppm_per_word=ppm_per_word, share=1.0)
    corner, _ = noise.bandwidth(noise.GRID, transfer)
    assert corner == pytest.approx(gain * F_REF / (2 * math.pi), rel=0.04)


def test_time_psd_and_synthesised_increments(fits):
    psd = noise.time_psd(fits)
    assert psd(1e6) == pytest.approx(2 * 1e-10 / (2 * math.pi * TARGET) ** 2, rel=1e-6)
    increments = noise.synthesise_increments(psd, F_REF, 1 << 16, np.random.default_rng(3))
    frequency = np.linspace(1, F_REF / 2, 200001)
    expected = np.trapezoid(4 * np.sin(math.pi * frequency / F_REF) ** 2 * psd(frequency), frequency)
    assert np.var(increments) == pytest.approx(expected, rel=0.05)


def test_wander_and_noise_lowered_to_an_aim(fits):
    # white FM at -100 dBc/Hz at 1 MHz: 2 L(f) f^2 = 200 Hz^2/Hz from 10 kHz to 1 MHz
    expected = math.sqrt(200 * 990e3) / TARGET * 1e6
    assert noise.wander_ppm(fits) == pytest.approx(expected, rel=1e-3)
    assert noise.lowered(fits, -99.0, 30.0)[1] == 0.0
    quiet, cut = noise.lowered(fits, -103.0, 30.0)
    assert cut == pytest.approx(3.0, abs=1e-6)
    assert quiet["dco_noise"]["sources"]["white"][0] == pytest.approx(fits["dco_noise"]["total"][0] - 3.0)
    quiet, cut = noise.lowered(fits, -99.0, expected / 2)
    assert cut == pytest.approx(6.02, abs=0.01)
    assert noise.wander_ppm(quiet) == pytest.approx(expected / 2, rel=1e-3)
    assert fits["dco_noise"]["total"][0] == quiet["dco_noise"]["total"][0] + cut
    with pytest.raises(KeyError):
        noise.lowered({key: value for key, value in fits.items() if key != "dco_noise"}, -99.0, 30.0)


def test_integrated_white_noise():
    grid = np.linspace(0, F_REF / 2, 10001)
    density = np.full(grid.size, noise.white_psd(2e-12, F_REF))
    assert noise.integrate(grid, density, 0, F_REF / 2) == pytest.approx(2e-12)
    assert noise.integrate(grid, density, 10e3, 25e6) == pytest.approx(2e-12 * math.sqrt(1 - 10e3 / 25e6), rel=1e-4)


def test_tones_and_series_psd():
    cycles = 1 << 14
    index = np.arange(cycles)
    tone = 3e-12 * np.sin(2 * math.pi * 400 * index / cycles)
    frequency, amplitude = noise.tones(tone, F_REF)
    assert frequency[np.argmax(amplitude)] == pytest.approx(400 * F_REF / cycles)
    assert amplitude.max() == pytest.approx(3e-12, rel=0.01)
    white = 2e-12 * np.random.default_rng(5).standard_normal(cycles)
    frequency, density = noise.series_psd(white, F_REF, segment=1 << 10)
    assert noise.integrate(frequency, density, 0, F_REF / 2) == pytest.approx(2e-12, rel=0.05)


def test_cancellation_error_of_ideal_and_long_lines(fits):
    channel = figures.Channel(fits, NINT, NFRAC, 50.0)
    error = figures.cancellation_error(fits, channel, 4096)
    assert np.max(np.abs(error)) <= T_V / 256 * 1.001
    long = copy.deepcopy(fits)
    long["tap_f_s"] = list(100e-12 + np.arange(23) * T_V / 16 * 1.1)
    error = figures.cancellation_error(long, channel, 4096)
    assert np.ptp(error) > 16 * T_V / 160 * 0.9


def test_lines_jitter_and_spur_formulas():
    assert noise.lines_jitter(1e6, F_REF, 22, 1e-12) == pytest.approx(math.sqrt(1.9 * 21 / 50) * 1e-12)
    assert noise.spur_dbc(1e-12, 800e6) == pytest.approx(20 * math.log10(math.pi * 0.8e-3))


def test_worst_channel_in_both_orders():
    assert figures.worst_channel([{"jitter": 1.0}, {"jitter": 3.0}, {"jitter": 2.0}]) == 1
    assert figures.worst_channel([{"jitter": 3.0}, {"jitter": 1.0}, {"jitter": 2.0}]) == 0
    with pytest.raises(ValueError):
        figures.worst_channel([{"jitter": math.nan}])


# ---------------------------------------------------------------- step response and start-up
def test_step_response_slews_by_the_acquisition_step(fits):
    # on an integer channel the lines stay at tap 0, so each step is the filter's alone
    integer = copy.deepcopy(fits)
    integer["nint"], integer["nfrac"] = 16, 0
    tuning = m.Tuning(integer)
    integer["band"] = tuning.choose_band(16 * F_REF)
    integer["preset_fine15"] = int(round(tuning.word(integer["band"], (16 + 0.5 / 65536) * F_REF)))
    kp16 = 160
    slew = 16 * kp16 / 16 * (PPM / 32) * 1e-6 / F_REF
    late = m.step_response(integer, 40e-12, 6, "acq16", kp16)
    early = m.step_response(integer, -40e-12, 6, "acq16", kp16)
    assert late[0] == pytest.approx(40e-12) and early[0] == pytest.approx(-40e-12)

    # Two cycles of slew at 16 K_P, with the integral adding one K_P a cycle and the code landing
    # 0.7 of a cycle before each edge. The DAC dither moves single cycles by up to a code.
    share = 1 - (fits["div_delay_s"] + fits["ld_delay_s"]) * F_REF
    expected = (16 + share + 16 + 1 + share) / 2 / 16 * slew
    assert np.mean(np.diff(late)[1:3]) == pytest.approx(-expected, rel=0.1)
    assert np.mean(np.diff(early)[1:3]) == pytest.approx(expected, rel=0.1)


def test_cold_start_measures_the_gain_and_locks(fits):
    result = cold_start(fits, NINT, NFRAC, 50.0, seed=2)
    true_gain = m.Tuning(fits).slope_ppm(result["band"], 512)
    assert result["gain_ppm"] == pytest.approx(true_gain, rel=0.05)
    assert result["kp16"] == logic.fll_kp(50, round(result["gain_ppm"] * 256 * 65536 * (NINT + NFRAC / 65536) / 2e6),
                                          (NINT << 16) + NFRAC)
    assert result["acq_us"] < result["lock_us"] < 30


@pytest.mark.parametrize("reset", [False, True])
def test_cold_start_keeps_the_residue_through_align_unless_asked(fits, monkeypatch, reset):
    calls = []
    monkeypatch.setattr(logic.Logic, "reset_modulator", lambda self: calls.append(self.accumulator))
    cold_start(fits, NINT, NFRAC, 50.0, noise=False, cycles=100, residue_reset=reset)
    assert len(calls) == int(reset)


def test_cold_start_without_the_bias_switch_misreads_the_gain(fits):
    result = cold_start(fits, NINT, NFRAC, 50.0, seed=2, bias_switch=False)
    true_gain = m.Tuning(fits).slope_ppm(result["band"], 512)
    assert abs(result["gain_ppm"] / true_gain - 1) > 0.1


# ---------------------------------------------------------------- FLL arithmetic
N_FIX = 16 << 16


def test_fll_gain_kp_and_clamp():
    gain256 = logic.fll_gain(1092, 1000, N_FIX)
    assert gain256 == 92 << 8
    ppm = logic.gain_ppm(gain256, N_FIX)
    assert ppm == pytest.approx(92 * 1e6 / (16 * 32768))
    assert logic.fll_kp(50, gain256, N_FIX) == round(50 * 512 / ppm)
    assert logic.fll_kp(30, gain256, N_FIX) == round(30 * 512 / ppm)

    # a small, zero or reversed step reads the clamp's ends
    assert logic.gain_ppm(logic.fll_gain(1010, 1000, N_FIX), N_FIX) == pytest.approx(100, rel=0.002)
    assert logic.fll_gain(1000, 1010, N_FIX) == logic.fll_gain(1010, 1000, N_FIX)
    assert logic.gain_ppm(logic.fll_gain(2000, 1000, N_FIX), N_FIX) == pytest.approx(280, rel=0.002)


@pytest.mark.parametrize("window", [64, 256])
@pytest.mark.parametrize("counts", [10, -10])
def test_fll_correction_removes_the_counted_error(window, counts):
    gain256 = 92 << 8
    ppm = logic.gain_ppm(gain256, N_FIX)
    word = logic.fll_correct(16384, 16 * window + counts, N_FIX, gain256, window)
    expected = 16384 - counts / (16 * window) * 1e6 / ppm * 32
    assert word == pytest.approx(expected, abs=1)


def test_held_word_reaches_the_dac_after_the_crossing(fits):
    plant = m.Plant(fits, noise=False)
    held = logic.Logic(plant, NINT, NFRAC, 500 * 32, 100, fits["band"], hold=True)
    held.step()
    held.forced_word = 600 * 32
    codes = []
    for _ in range(4):
        held.step()
        codes.append(held.code)
    assert codes == [500] * m.WORD_CROSSING + [600] * (4 - m.WORD_CROSSING)


def test_lms_runs_in_acquisition(fits, monkeypatch):
    enables = []
    monkeypatch.setattr(SignLms, "step", lambda self, enable, early, code: enables.append(enable))
    plant = m.Plant(fits, noise=False)
    loop = logic.Logic(plant, NINT, NFRAC, fits["preset_fine15"], 100, fits["band"], gear="acq16", shifting=False)
    loop.step()
    loop.hold = True
    loop.step()
    assert enables == [True, True, False, False]


# ---------------------------------------------------------------- lock time
def frequency_run(errors_ppm, target=TARGET):
    """Divider cycles of 16 DCO edges each at a frequency error per cycle."""
    periods = 16 / (target * (1 + np.asarray(errors_ppm) * 1e-6))
    return np.cumsum(periods), np.full(len(periods), 16)


def test_window_errors_read_a_known_offset():
    times, edges = frequency_run([50.0] * 100)
    errors = logic.window_errors(times, edges, TARGET)
    assert np.all(np.isnan(errors[:32])) and errors[32:] == pytest.approx(50.0, abs=1e-6)


def test_lock_time_is_the_first_window_that_stays_within_100_ppm():
    profile = [10000.0] * 100 + [20.0] * 1000
    times, edges = frequency_run(profile)
    assert logic.lock_time(times, edges, TARGET) == pytest.approx(times[131])

    # a 200 ppm cycle within the next 512 moves lock past the windows it spoils
    profile[400] = 200 * 32
    times, edges = frequency_run(profile)
    assert logic.lock_time(times, edges, TARGET) == pytest.approx(times[432])

    # and one that leaves too few cycles after it never locks
    profile[700] = 200 * 32
    times, edges = frequency_run(profile)
    assert logic.lock_time(times, edges, TARGET) == math.inf


def test_longest_run_of_equal_decisions():
    assert logic.longest_run([True, True, False, False, False, True]) == 3
    assert logic.longest_run([False] * 5 + [True]) == 5
    assert logic.longest_run([]) == 0


def test_lock_percentile_reads_inf_where_starts_did_not_lock():
    assert figures.percentile(np.arange(1.0, 11.0), 90) == pytest.approx(9.1)
    assert figures.percentile([20.0] * 8 + [math.inf] * 2, 90) == math.inf
    assert figures.percentile([20.0] * 8 + [math.inf] * 2, 50) == 20.0


def test_worst_start_in_both_orders():
    slow, fast = ((12, 0), 0.8, {"lock_us": 28.0}), ((18, 0), 1.2, {"lock_us": 22.0})
    assert figures.worst_start([slow, fast]) is slow and figures.worst_start([fast, slow]) is slow
    never = ((15, 64), 1.0, {"lock_us": math.inf})
    assert figures.worst_start([slow, never]) is never
    with pytest.raises(ValueError):
        figures.worst_start([slow, ((16, 0), 1.0, {"lock_us": math.nan})])


# ---------------------------------------------------------------- garbled fits
def garble(fits, change):
    broken = copy.deepcopy(fits)
    change(broken)
    return broken


GARBLINGS = {
    "missing key":     lambda f: f.pop("saff_offset_s"),
    "NaN":             lambda f: f.__setitem__("ld_delay_s", math.nan),
    "short taps":      lambda f: f.__setitem__("tap_f_s", f["tap_f_s"][:22]),
    "falling taps":    lambda f: f["tap_r_s"].reverse(),
    "bands":           lambda f: f.__setitem__("bands_hz", f["bands_hz"][:63]),
    "noise total":     lambda f: f["dco_noise"].__setitem__("total", [x + 3 for x in f["dco_noise"]["total"]]),
    "NaN in noise":    lambda f: f["dco_noise"]["sources"]["white"].__setitem__(3, math.nan),
    "illegal channel": lambda f: f.__setitem__("nfrac", 70000),
    "string number":   lambda f: f.__setitem__("kdco_ppm", "176"),
}


@pytest.mark.parametrize("name", sorted(GARBLINGS))
def test_garbled_fits_raise(fits, name):
    broken = garble(fits, GARBLINGS[name])
    with pytest.raises(m.FitsError):
        m.check_fits(broken)
    with pytest.raises(m.FitsError):
        m.Plant(broken)
    with pytest.raises(m.FitsError):
        m.step_response(broken, 40e-12, 5, "acq16", 100)


def test_noiseless_runs_need_no_noise_estimate(fits):
    quiet = garble(fits, lambda f: f.pop("dco_noise"))
    m.Plant(quiet, noise=False)
    assert m.step_response(quiet, 40e-12, 3, "acq16", 100)[0] == pytest.approx(40e-12)
    with pytest.raises(m.FitsError):
        m.Plant(quiet)
    with pytest.raises(m.FitsError):
        m.figures(quiet)


def test_figures_refuse_garbled_fits(fits):
    with pytest.raises(m.FitsError):
        m.figures(garble(fits, GARBLINGS["NaN"]))


def test_load_fits_refuses_a_missing_file(tmp_path):
    with pytest.raises(m.FitsError):
        m.load_fits(tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(m.FitsError):
        m.load_fits(tmp_path / "bad.json")


def test_plant_moves_to_a_new_code_one_settle_after_ld(fits):
    settled = dict(fits, fine_settle_s=2e-9)
    lengths = []
    for plant in (m.Plant(fits, noise=False), m.Plant(settled, noise=False)):
        plant.cycle(0, 500, 4, 0, 0, CALIBRATED, CALIBRATED)
        start = plant.cycle(0, 500, 4, 0, 0, CALIBRATED, CALIBRATED)["time_s"]
        lengths.append(plant.cycle(0, 700, 4, 0, 0, CALIBRATED, CALIBRATED)["time_s"] - start)
    # the old rate runs 2 ns longer, which leaves the edge 2 ns (1 - f_old / f_new) late
    ratio = m.dco_hz(plant.tuning, 0, 700) / m.dco_hz(plant.tuning, 0, 500)
    assert lengths[1] - lengths[0] == pytest.approx(2e-9 * (1 - 1 / ratio), rel=1e-3)


def test_fits_refuse_a_settle_that_runs_past_the_cycle(fits):
    with pytest.raises(m.FitsError, match="settles too late"):
        m.check_fits(dict(fits, fine_settle_s=0.8 / F_REF))
