#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# closed_loop.py  transistor loop with co-simulated logic, one corner
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boxtick import dco, dline, measure, spice  # noqa: E402

# ---------------------------------------------------------------- channel and run
F_REF        = 50e6
NINT         = 15
NFRAC        = 59000                # 795.01 MHz, a residue that walks through every line code
PRESET_S     = 40e-12               # feedback edge late by this much when the loop starts
HOLD_CYCLES  = 4                    # modulator and selects run, PI filter held
ACTIVE       = int(os.environ.get("BOXTICK_LOOP_CYCLES", 100))   # ACQ, gear shifts and TRACK
WINDOW       = min(32, ACTIVE // 2)                                 # last cycles the figures come from
GEAR_WINDOW  = 16
RESET_AT     = 10e-9                # mmd and prescaler released; the ring has started
LOGIC_AT     = 6e-9                 # logic reset released before the first ld
STEP_MAX     = "25p"                # 50 steps a cycle at 800 MHz
SAVED        = ["v(ref_d)", "v(fb_d)", "v(clk_out)", "v(xtop.dco_out)", "v(ld)", "v(early)", "i(vdd)"]
KICK         = "v(xtop.xdco.n1)=0"  # the ring starts from its balanced point unless one node is held

OUTPUTS = ([f"band{bit}" for bit in range(5, -1, -1)] + [f"fine{bit}" for bit in range(9, -1, -1)]
           + [f"mod{bit}" for bit in range(2, -1, -1)] + [f"nr{bit}" for bit in range(2, -1, -1)]
           + [f"nf{bit}" for bit in range(4, -1, -1)] + [f"trim_r{bit}" for bit in range(7, -1, -1)]
           + [f"trim_f{bit}" for bit in range(7, -1, -1)])
PRESCALER = [f"ph{bit}" for bit in range(7, -1, -1)]


def compile_logic(folder, parameters, frozen):
    overrides = [f"-Ploop_cosim.{name}={value}" for name, value in parameters.items()]
    overrides += ["-Ploop_cosim.FreezeLines=1"] if frozen else []
    sources = [str(ROOT / "benches" / "loop_cosim.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-o", "loop.vvp", "-s", "loop_cosim", *overrides, *sources],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {done.stderr.strip()[:500]}")


def deck(where, name, vdd, ref_delay, stop):
    half = vdd / 2
    lines = [
        "* closed loop",
        spice.preamble(where).rstrip(),
        f'.include "{ROOT}/circuits/boxtick_analog.spice"',
        spice.kit_cells(["sky130_fd_sc_hd__buf_2"]).rstrip(),
        ".option method=trap chgtol=1e-15",
        "",
        "*------------------------------------------------------------------ supplies and inputs",
        f"Vdd    vdd     0  {vdd}",
        f"Vlogic vlogic  0  {vdd}",
        f"Vref   ref_src 0  PULSE(0 {vdd} {ref_delay:.6e} 100p 100p 9.9n 20n)",
        "Rref   ref_src ref 50",
        f"Vrst   rst_src 0  PWL(0 {vdd} {RESET_AT:.4e} {vdd} {RESET_AT + 100e-12:.4e} 0)",
        "Xrst   rst_src 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2",
        f"Vrstn  rstn    0  PWL(0 0 {LOGIC_AT:.4e} 0 {LOGIC_AT + 100e-12:.4e} {vdd})",
        "Xen    vlogic  0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2",
        "Cspine clk_out 0  1p",
        "",
        "*------------------------------------------------------------------ analog blocks",
        "Xtop vdd 0 ref en rst rst " + " ".join(OUTPUTS)
        + " clk_out ld early late ref_buf ref_d fb_d div " + " ".join(PRESCALER) + " boxtick_analog",
        "",
        "*------------------------------------------------------------------ logic",
        f".model to_logic adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
        ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"loop.vvp\"] delay=300p",
        f".model to_cells dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise=100p t_fall=100p)",
        "Ain  [rstn early ld] [d_rstn d_early d_ld] to_logic",
        "Alog [d_rstn d_early d_ld] [" + " ".join(f"q_{name}" for name in OUTPUTS) + "] logic",
        "Aout [" + " ".join(f"q_{name}" for name in OUTPUTS) + "] [" + " ".join(f"l_{name}" for name in OUTPUTS)
        + "] to_cells",
    ]
    lines += [f"Xb_{name} l_{name} 0 0 vlogic vlogic {name} sky130_fd_sc_hd__buf_2" for name in OUTPUTS]
    lines += [
        "",
        "*------------------------------------------------------------------ run",
        f".ic {KICK}",
        f".save {' '.join(SAVED)}",
        f".tran 5p {stop:.6e} 0 {STEP_MAX}",
        "",
        "* XSPICE devices cut the truncation tolerance to 1 unless told otherwise; 7 is the analog default and",
        "* keeps edge times within a picosecond of the tighter setting at a third of the time points.",
        ".control",
        "set xtrtol=7",
        "run",
        f"write {name}.raw {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(where, name, vdd, ref_delay, stop):
    started = time.monotonic()
    spice.run(deck(where, name, vdd, ref_delay, stop), where["folder"], name, minutes=90)
    waves = spice.read_raw(where["folder"] / f"{name}.raw")
    return waves, (time.monotonic() - started) / 60


def edges(waves, node, vdd, after=0.0):
    found = measure.crossings(waves["time"], waves[node], vdd / 2, "rise")
    return found[found > after]


def main():
    where = spice.corner()
    folder, vdd = where["folder"], where["vdd"]
    frozen = os.environ.get("BOXTICK_LOOP_LINES") == "frozen"
    n_total = NINT + NFRAC / 65536
    target = n_total * F_REF
    period = 1 / target

    # codes for the channel at this corner
    band, fine10, _ = dco.preset(where, target, folder / "dco")
    span = (max(0, fine10 - 32), min(1023, fine10 + 32))
    near, _, _ = dco.frequencies(where, [(band, span[0]), (band, span[1])], folder / "dco", "gain")
    ppm_per_lsb15 = (near[1] / near[0] - 1) * 1e6 / (span[1] - span[0]) / 32
    fine15 = fine10 * 32 + 16
    calibration = dline.calibrate(where, period, folder / "dline", log=lambda *_: None, probes=6, finals=1)
    trim_f, trim_r = calibration["trim_f"], calibration["trim_r"]
    print(f"preset_band = {band}")
    print(f"preset_ppm_per_lsb = {ppm_per_lsb15 * 32:.2f}")
    print(f"preset_trim_f = {trim_f}")
    print(f"preset_trim_r = {trim_r}")

    def parameters(fine):
        return {"Nint": NINT, "Nfrac": NFRAC, "BandPreset": band, "FinePreset": fine, "TrimRPreset": trim_r,
                "TrimFPreset": trim_f, "KpStart": int(round(16 * 30.0 / ppm_per_lsb15)),
                "GearWindow": GEAR_WINDOW, "HoldCycles": HOLD_CYCLES}


    # open-loop run: in-situ frequency and the detector's offset
    compile_logic(folder, parameters(fine15), frozen)
    stop = RESET_AT + (HOLD_CYCLES + 1) * 20e-9
    waves, _ = simulate(where, "preset", vdd, 5e-9, stop)
    counted = edges(waves, "v(xtop.dco_out)", vdd, RESET_AT + 40e-9)
    error_ppm = measure.frequency_error_ppm(counted, target)
    fine15 = int(np.clip(round(fine15 - error_ppm / ppm_per_lsb15), 0, 32767))
    print(f"preset_error_ppm = {error_ppm:.1f}")
    print(f"preset_fine = {fine15}")

    reference = edges(waves, "v(ref_d)", vdd, RESET_AT)
    feedback = edges(waves, "v(fb_d)", vdd, RESET_AT)
    loads = edges(waves, "v(ld)", vdd, RESET_AT)
    if loads.size < HOLD_CYCLES:
        raise spice.SimulationError(f"only {loads.size} ld edges in the open-loop run")
    start = loads[HOLD_CYCLES - 1]
    last_fb = feedback[feedback < start][-1]
    nearest_ref = reference[np.argmin(np.abs(reference - last_fb))]
    moved = -error_ppm * 1e-6 * (last_fb - RESET_AT)
    shift = (last_fb + moved - nearest_ref) - PRESET_S
    ref_delay = float(np.mod(5e-9 + shift, 20e-9))
    print(f"preset_ref_delay_ns = {ref_delay * 1e9:.4f}")

    # closed loop
    compile_logic(folder, parameters(fine15), frozen)
    stop = RESET_AT + (HOLD_CYCLES + ACTIVE + 1) * 20e-9
    waves, minutes = simulate(where, "loop", vdd, ref_delay, stop)
    print(f"sim_minutes = {minutes:.2f}")

    reference = edges(waves, "v(ref_d)", vdd, RESET_AT)
    feedback = edges(waves, "v(fb_d)", vdd, RESET_AT)
    loads = edges(waves, "v(ld)", vdd, RESET_AT)
    start = loads[HOLD_CYCLES - 1]
    reference = reference[reference > start - 20e-9]
    if reference.size < WINDOW + 1:
        raise spice.SimulationError(f"only {reference.size} reference edges in the closed-loop run")
    difference = measure.time_differences(reference, feedback, 10e-9)
    last = reference[-WINDOW:]
    counted = measure.edges_within(edges(waves, "v(xtop.dco_out)", vdd), last[0], last[-1])
    window = waves["time"] >= start

    print(f"first_difference_ps = {difference[1] * 1e12:.2f}")
    print(f"lock_ppm = {abs(measure.frequency_error_ppm(counted, target)):.2f}")
    print(f"phase_ps = {measure.rms(difference[-WINDOW:]) * 1e12:.2f}")
    print(f"phase_mean_ps = {np.mean(difference[-WINDOW:]) * 1e12:.2f}")
    print(f"pulse_min_pct = {measure.pulse_min_pct(waves['time'][window], waves['v(clk_out)'][window], vdd / 2):.2f}")
    power = measure.average_power(waves["time"], -waves["i(vdd)"], vdd, last[0], last[-1])
    print(f"power_mw = {power * 1e3:.3f}")
    np.savetxt(folder / "differences.txt", np.column_stack([reference, difference]), header="ref_d_s fb_minus_ref_s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
