#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  loop model and two-run loop testbench at one corner
# ----------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# Every package the bench needs is imported before anything is simulated, so that a missing one
# stops it at once and not after the fits.
try:
    import numpy as np
    import scipy  # noqa: F401  (the model's figures)

    from boxtick import fits as block_fits
    from boxtick import measure, model, model_figures, spice
except ImportError as missing:
    print(f"loop: {missing}; install the packages of requirements.txt (make install)", file=sys.stderr)
    sys.exit(1)

# ---------------------------------------------------------------- channel and presets
NINT         = 15
NFRAC        = 59000                # 795.01 MHz, a residue that walks through every line code
F_REF        = block_fits.F_REF
REF_PERIOD   = 1 / F_REF
PRESET_S     = 40e-12               # feedback edge late by this much at the first decision
PRESET_MISS  = 8e-12                # a settling run that starts further off fails
WINDOW       = 32                   # last cycles that lock_ppm and phase_ps come from

# ---------------------------------------------------------------- settling run
SETTLE_HOLD  = 2
SLEW         = 10                   # equal decisions of the 4x gear that slew out the 40 ps step
SETTLE_SHIFT = SLEW + WINDOW        # MID to TRACK, one gear window after the slew
PENDING      = 8                    # a settled window's shift waits for a decision towards its mean
SETTLE_RUN   = SETTLE_SHIFT + PENDING + WINDOW + 3
LOGIC_AT     = 2e-9                 # logic reset released
DCO_START    = 6e-9                 # first edge of the behavioural DCO
COSIM_DELAY  = 10e-12               # d_cosim output delay
SETTLE_STEP  = "200p"               # nothing forces small steps between edges
AIM_AFTER    = 4e-9                 # past the first decision's slowest fb_d edge

# ---------------------------------------------------------------- transistor run
RUN_HOLD     = 2
RUN_SHIFT    = 6                    # ACQ to MID, after the step has slewed out
RUN_CYCLES   = 10
RESET_AT     = 10e-9                # mmd and prescaler released; the ring has started
RUN_STEP     = "25p"                # 50 steps a cycle at 800 MHz
KICK         = "v(xtop.xclk.xdco.n1)=0"
GUARD        = 1e-12                # edge interpolation and the offset's bisection step
PERIOD_SHARE = 0.25                 # of one code's period move, below which no period change is judged
FINE_SETTLE  = 3e-9                 # after a code change, before its period is read
PRE_KICK     = "v(xclk.xdco.n1)=0"
DIV_LOAD     = block_fits.DIV_LOAD  # route and the cancel block's fb inverter, for the phase run
REF_PIN_LOAD = 30e-15               # route and the cancel block's ref inverter, for the phase run

LOOP_NICE    = -5                   # scheduling priority of the loop bench and its runs

# KLU takes a quarter to a third off these decks' transient, and moves fb_d - ref_d no more than a
# 1 ps change of the step limit does. Their operating points converge under it at tt, ss and ff.
DECK_OPTIONS = ".option method=trap chgtol=1e-15 klu"

KIT = ["sky130_fd_sc_hd__buf_2"]


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


COSIM_OUT = (bus("band", 6) + bus("fine", 10) + bus("mod", 3) + bus("nr", 3) + bus("nf", 5) + bus("trim_r", 8)
             + bus("trim_f", 8) + ["gear1", "gear0", "dco_fast"])
SETTLE_OUT = ["div", "ld"] + bus("nr", 3) + bus("nf", 5) + bus("trim_r", 8) + bus("trim_f", 8) + ["gear1", "gear0"]
DIGITAL_ONLY = {"gear1", "gear0"}
SELECTS = bus("nr", 3) + bus("nf", 5) + bus("trim_r", 8) + bus("trim_f", 8)


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- logic
def logic_sources():
    return [str(ROOT / "benches" / "loop_preset.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def compile_logic(folder, wrapper, top, parameters):
    overrides = [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    sources = [str(ROOT / "benches" / wrapper)] + logic_sources()
    done = subprocess.run(["iverilog", "-g2012", "-o", f"{top}.vvp", "-s", top, *overrides, *sources],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog {top}: {done.stderr.strip()[:800]}")
    return f"{top}.vvp"


def kp_preset(fits):
    """K_P in 1/16 LSB for the model's TRACK step at the fitted DCO gain, as the logic's FLL sets it."""
    return model.kp_from_gain(model_figures.BETA_P_PPM, fits["kdco_ppm"])


def logic_parameters(fits, gear, hold, shift):
    kp = kp_preset(fits)
    return {"Nint": NINT, "Nfrac": NFRAC, "WordPreset": fits["preset_fine15"], "TrimRPreset": fits["trim_r"],
            "TrimFPreset": fits["trim_f"], "KpPreset": kp, "GearPreset": gear, "HoldCycles": hold,
            "ShiftAfter": shift}


def bridges(where, inputs, outputs, vvp):
    """adc bridges into the logic, the d_cosim instance, and dac bridges out of it."""
    vdd, half = where["vdd"], where["vdd"] / 2
    return [f".model to_logic adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
            f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={COSIM_DELAY:.3e}',
            f".model to_cells dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise=100p t_fall=100p)",
            f"Ain  [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] to_logic",
            f"Alog [{' '.join('d_' + name for name in inputs)}] [{' '.join('q_' + name for name in outputs)}] logic",
            f"Aout [{' '.join('q_' + name for name in outputs if name not in DIGITAL_ONLY)}] "
            f"[{' '.join('l_' + name for name in outputs if name not in DIGITAL_ONLY)}] to_cells"]


def cells(outputs, loads):
    lines = []
    for name in outputs:
        if name in DIGITAL_ONLY:
            continue
        lines.append(f"Xb_{name} l_{name} 0 0 vlogic vlogic {name} sky130_fd_sc_hd__buf_2")
        if name in loads:
            lines.append(f"Cw_{name} {name} 0 {loads[name]}")
    return lines


def control(name, saved, step, stop):
    return [f".tran 10p {stop:.6e} 0 {step}",
            "",
            "* XSPICE devices cut the truncation tolerance to 1 unless told otherwise; 7 is the analog default.",
            ".control",
            "set xtrtol=7",
            f"save {' '.join(saved)}",
            "run",
            "rusage all",
            f"write {name}.raw {' '.join(saved)}",
            ".endc",
            ".end"]


# When ngspice rejects a time point that the co-simulated Verilog has already passed, the shim
# reports a time reversal and carries on from the Verilog's later time. Those reports are counted,
# not taken as failures; every other error still fails the run.
REVERSAL = re.compile(r"^(Error: time reversal .* in Icarus Shim VPI!"
                      r"|Instance: \w+ +Message: XSPICE time is behind vtime:)$", re.M)


def simulate(where, folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    reversals = len(re.findall(r"^Error: time reversal", log, re.M))
    bad = [match.group(0) for match in spice.ERROR.finditer(REVERSAL.sub("", log))]
    if done.returncode != 0 or bad:
        raise spice.SimulationError(f"{folder / name}.sp: ngspice exit {done.returncode}; {bad[:2]}")
    return spice.read_raw(folder / f"{name}.raw"), (time.monotonic() - started) / 60, reversals, spice.statistics(log)


def cost_figures(run, cost, stop):
    """CPU minutes and CPU seconds a simulated ns of one run, as ngspice counts its transient."""
    return {f"{run}_cpu_minutes": cost["cpu_s"] / 60, f"{run}_cpu_s_per_ns": cost["cpu_s"] / (stop * 1e9),
            f"{run}_iterations_per_ns": cost["iterations"] / (stop * 1e9)}


def rises(waves, node, vdd, after=0.0):
    found = measure.crossings(waves["time"], waves[node], vdd / 2, "rise")
    return found[found > after]


def ref_source(vdd, delay):
    return [f"Vref   ref_src 0  PULSE(0 {vdd} {delay:.6e} 100p 100p 9.9n 20n)",
            "Rref   ref_src ref 50"]


# ---------------------------------------------------------------- settling run
def rehearse(fits, folder, parameters, cycles):
    """div times and the selects that each div edge meets, from the behavioural loop alone in Icarus.

    While the filter is held the loop does not depend on its decisions, so these are the times and
    codes of the ngspice run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dco_table.txt").write_text("".join(f"{hz:.6f}\n" for hz in block_fits.dco_table(fits)))
    overrides = ",\n    ".join(f".{name}({value})" for name, value in parameters.items())
    stop = int((DCO_START + (cycles + 1) * REF_PERIOD) * 1e15)
    (folder / "rehearsal.sv").write_text(f"""`timescale 1fs/1fs
module rehearsal;
  logic [1:0]  in_i;
  wire  [27:18] hi;
  wire  [17:0]  lo;
  wire  [27:0]  word = {{hi, lo}};
  integer       file;
  loop_settle #(
    {overrides}
  ) dut (.in_i(in_i), .out_hi_o(hi), .out_lo_o(lo));
  initial begin
    file = $fopen("div_edges.txt", "w");
    in_i = 2'b00;
    #({int(LOGIC_AT * 1e15)}) in_i[1] = 1'b1;
    #({stop}) $finish;
  end
  always @(posedge word[27]) $fdisplay(file, "%0d %0d %0d", $time, word[25:23], word[22:18]);
endmodule
""")
    sources = ["rehearsal.sv", str(ROOT / "benches" / "loop_settle.sv")] + logic_sources()
    for command in (["iverilog", "-g2012", "-o", "rehearsal.vvp", "-s", "rehearsal", *sources],
                    ["vvp", "-n", "rehearsal.vvp"]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"{command[0]} rehearsal: {(done.stderr or done.stdout).strip()[:800]}")
    table = np.loadtxt(folder / "div_edges.txt", ndmin=2)
    if table.shape[0] < cycles or table.shape[1] != 3:
        raise BenchError(f"the rehearsal made {table.shape[0]} div edges, {cycles} needed")
    return table[:, 0] * 1e-15, table[:, 1].astype(int), table[:, 2].astype(int)


def settle_deck(where, fits, vvp, ref_delay, stop, marks=(), name="settle"):
    vdd = where["vdd"]
    loads = {name: "19f" for name in SELECTS} | {"div": "8f", "ld": "21f"}
    outputs = [name if name != "div" else "fb" for name in SETTLE_OUT]
    loads["fb"] = loads.pop("div")
    lines = ["* loop settling run: cancellation path and bias on transistors, behavioural DCO and mmd",
             spice.preamble(where).rstrip(),
             spice.kit_cells(KIT).rstrip(),
             DECK_OPTIONS,
             spice.TRAN_OPTIONS,
             "",
             "*------------------------------------------------------------------ supplies and inputs",
             f"Vdd    vdd     0  {vdd}",
             f"Vlogic vlogic  0  {vdd}",
             *ref_source(vdd, ref_delay),
             "Cw_ref ref     0  25f",
             f"Vrstn  rstn    0  PWL(0 0 {LOGIC_AT:.4e} 0 {LOGIC_AT + 100e-12:.4e} {vdd})",
             "Xen    vlogic  0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2",
             "",
             "*------------------------------------------------------------------ bias and cancellation path",
             "Xbias  vdd 0 en nbias pbias iref_dl bias",
             "Cw_nb  nbias   0  5f",
             "Cw_pb  pbias   0  5f",
             "Cw_iref iref_dl 0 11f",
             "Xcan   vdd 0 ref fb " + " ".join(SELECTS) + " iref_dl early late ref_buf ref_d fb_d cancel",
             "Cw_early early 0  21f",
             "Cw_late  late  0  19f",
             "Cw_rbuf  ref_buf 0 19f",
             "",
             "*------------------------------------------------------------------ logic, DCO and mmd",
             *bridges(where, ["rstn", "early"], outputs, vvp),
             *cells(outputs, loads),
             *time_marks(marks),
             ""]
    saved = ["v(ref)", "v(fb)", "v(ref_d)", "v(fb_d)", "v(early)", "v(ld)"]
    return "\n".join(lines + control(name, saved, SETTLE_STEP, stop)) + "\n"


def time_marks(times):
    """A source with a corner at each time, so that a time point falls on each held div edge.

    Without it the bridged div edge lands on whatever step the deck takes, up to 8 ps late at ss.
    """
    if len(times) == 0:
        return []
    corners = " ".join(f"{t:.6e} 0 {t + 1e-12:.6e} 1m {t + 2e-12:.6e} 0" for t in sorted(times))
    return ["*------------------------------------------------------------------ time points on the held div edges",
            f"Vmark  mark    0  PWL(0 0 {corners})",
            "Rmark  mark    0  1k"]


def settle_differences(where, waves, first_div):
    """ref_d edges from the first decision after first_div on, and fb_d - ref_d at each."""
    vdd = where["vdd"]
    reference = rises(waves, "v(ref_d)", vdd)
    reference = reference[reference > first_div - REF_PERIOD / 2]
    return reference, measure.time_differences(reference, rises(waves, "v(fb_d)", vdd), REF_PERIOD / 4)


def first_difference(where, waves, first_div):
    """fb_d - ref_d at the first decision after first_div."""
    difference = settle_differences(where, waves, first_div)[1]
    if difference.size == 0 or not np.isfinite(difference[0]):
        raise BenchError("no fb_d edge meets the first ref_d edge after the held cycles")
    return float(difference[0])


def settling_run(where, fits, folder, log):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = where["vdd"]
    parameters = logic_parameters(fits, 2, SETTLE_HOLD, SETTLE_SHIFT) | {
        "DivDelayFs": int(round(fits["div_delay_s"] * 1e15)), "DivWidthFs": int(round(fits["div_width_s"] * 1e15)),
        "LdDelayFs": int(round(fits["ld_delay_s"] * 1e15)), "LdWidthFs": int(round(fits["ld_width_s"] * 1e15)),
        "SettleFs": int(round(fits["fine_settle_s"] * 1e15)),
        "StartFs": int(round(DCO_START * 1e15))}

    # reference phase from the held cycles
    first = SETTLE_HOLD
    divs, nr, nf = rehearse(fits, folder / "rehearsal", parameters, first + 2)
    ref_ramp = (divs[first] + COSIM_DELAY + fits["pin_skew_s"] + block_fits.tap_delay(fits, "fb", nf[first])
                - block_fits.tap_delay(fits, "ref", nr[first]) - PRESET_S)
    ref_delay = float(np.mod(ref_ramp, REF_PERIOD))
    marks = divs[:first + 1] + COSIM_DELAY

    # aim: the held cycles alone, whose first decision does not depend on the loop
    (folder / "dco_table.txt").write_text((folder / "rehearsal" / "dco_table.txt").read_text())
    vvp = compile_logic(folder, "loop_settle.sv", "loop_settle", parameters)
    aim_stop = divs[first] + AIM_AFTER
    waves, aim_minutes, _, aim_cost = simulate(where, folder, "aim",
                                               settle_deck(where, fits, vvp, ref_delay, aim_stop, marks, "aim"))
    aimed = first_difference(where, waves, divs[first])
    ref_delay = float(np.mod(ref_delay + aimed - PRESET_S, REF_PERIOD))
    log(f"aim run: {aim_minutes:.1f} min, first difference {aimed * 1e12:.2f} ps from the fits, "
        f"reference moved {(aimed - PRESET_S) * 1e12:+.2f} ps")

    # run
    stop = DCO_START + (SETTLE_HOLD + SETTLE_RUN + 1.5) * REF_PERIOD
    waves, minutes, reversals, cost = simulate(where, folder, "settle",
                                               settle_deck(where, fits, vvp, ref_delay, stop, marks))
    log(f"settling run: {minutes:.1f} min, {waves['time'].size} time points")
    return {"folder": folder, "waves": waves, "first_div": divs[first], "kp": parameters["KpPreset"],
            "figures": {"settle_minutes": minutes + aim_minutes, "settle_aim_minutes": aim_minutes,
                        "settle_run_minutes": minutes, **cost_figures("settle_aim", aim_cost, aim_stop),
                        **cost_figures("settle_run", cost, stop),
                        "settle_fit_difference_ps": aimed * 1e12, "settle_cosim_reversals": reversals}}


def settle_figures(where, fits, folder, waves, first_div, kp):
    cycles = measure.read_settle_log(Path(folder) / "settle_log.txt")
    reference, difference = settle_differences(where, waves, first_div)
    start = 0
    steps = difference[start:start + SETTLE_SHIFT]
    np.savetxt(Path(folder) / "differences.txt", np.column_stack([reference, difference]),
               header="ref_d_s fb_minus_ref_s")
    miss = measure.preset_miss(difference[start], PRESET_S, PRESET_MISS)
    if cycles["gear"].size < WINDOW or np.any(cycles["gear"][-WINDOW:] != 3):
        raise BenchError(f"the last {WINDOW} cycles of the settling run are not all in TRACK: "
                         f"{int(np.sum(cycles['gear'] == 3))} of {cycles['gear'].size} logged cycles in TRACK")
    tail = slice(-WINDOW, None)
    figures = {
        "settle_first_difference_ps": difference[start] * 1e12,
        "settle_preset_miss_ps":      miss * 1e12,
        "lock_ppm":                   abs(measure.lock_ppm(cycles["modulus"][tail], cycles["period_s"][tail],
                                                           (NINT + NFRAC / 65536) * F_REF)),
        "phase_ps":                   measure.rms(difference[-WINDOW:]) * 1e12,
        "settle_phase_mean_ps":       float(np.mean(difference[-WINDOW:])) * 1e12,
        "settle_cycles":              difference.size,
        "settle_points_per_ns":       waves["time"].size / (waves["time"][-1] * 1e9),
    }
    response = step_model(fits, difference[start], steps.size, "mid4", kp)
    figures["agreement_settle_pct"] = measure.agreement_pct(steps, response, difference[start])
    return figures


# ---------------------------------------------------------------- transistor run
def phase_deck(where, vvp, stop):
    """bias, DCO and its loads with the logic, no cancellation path: the DCO's phase through the held cycles."""
    vdd = where["vdd"]
    outputs = [name for name in COSIM_OUT]
    lines = ["* loop phase run: clock path and logic through the held cycles",
             spice.preamble(where).rstrip(),
             f'.include "{ROOT}/circuits/boxtick_analog.spice"',
             spice.kit_cells(KIT).rstrip(),
             DECK_OPTIONS,
             spice.TRAN_OPTIONS,
             "",
             f"Vdd    vdd     0  {vdd}",
             f"Vlogic vlogic  0  {vdd}",
             *reset_sources(vdd),
             *ref_source(vdd, 0.0),
             f"Cref   ref     0  {REF_PIN_LOAD:.3e}",
             "Vearly early   0  0",
             "",
             "Xclk   vdd 0 en rst_mmd rst_pre " + " ".join(bus("band", 6) + bus("fine", 10) + bus("mod", 3))
             + " clk_out ld div " + " ".join(bus("ph", 8)) + " dco_fast iref_dl boxtick_clock",
             "XMdl   iref_dl iref_dl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             f"Cdiv   div     0  {DIV_LOAD:.3e}",
             "Cld    ld      0  21f",
             "Cspine clk_out 0  1p",
             *[f"Cw_{name} {name} 0 19f" for name in bus("ph", 8)],
             "",
             *bridges(where, ["rstn", "early", "ld"], outputs, vvp),
             *cells([name for name in outputs if name in bus("band", 6) + bus("fine", 10) + bus("mod", 3)
                     + ["dco_fast"]], {name: "19f" for name in outputs}),
             *[f"Cx_{name} l_{name} 0 1f" for name in outputs if name in SELECTS],
             f".ic {PRE_KICK}"]
    saved = (["v(div)", "v(ld)", "v(ref)", "v(xclk.dco_out)"] + [f"v({name})" for name in bus("fine", 10)]
             + [f"v(l_{name})" for name in bus("nf", 5) + bus("nr", 3)])
    return "\n".join(lines + control("phase", saved, RUN_STEP, stop)) + "\n"


def reset_sources(vdd):
    return [f"Vrst   rst_src 0  PWL(0 {vdd} {RESET_AT:.4e} {vdd} {RESET_AT + 100e-12:.4e} 0)",
            "Xrsm   rst_src 0 0 vlogic vlogic rst_mmd sky130_fd_sc_hd__buf_2",
            "Xrsp   rst_src 0 0 vlogic vlogic rst_pre sky130_fd_sc_hd__buf_2",
            "Cw_rsm rst_mmd 0 19f",
            "Cw_rsp rst_pre 0 19f",
            f"Vrstn  rstn    0  PWL(0 0 {LOGIC_AT:.4e} 0 {LOGIC_AT + 100e-12:.4e} {vdd})",
            "Xen    vlogic  0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2"]


def transistor_deck(where, vvp, ref_delay, stop):
    vdd = where["vdd"]
    analog = [name for name in COSIM_OUT if name not in DIGITAL_ONLY]
    lines = ["* loop transistor run: every block on transistors, the logic co-simulated",
             spice.preamble(where).rstrip(),
             f'.include "{ROOT}/circuits/boxtick_analog.spice"',
             spice.kit_cells(KIT).rstrip(),
             DECK_OPTIONS,
             spice.TRAN_OPTIONS,
             "",
             "*------------------------------------------------------------------ supplies and inputs",
             f"Vdd    vdd     0  {vdd}",
             f"Vlogic vlogic  0  {vdd}",
             *reset_sources(vdd),
             *ref_source(vdd, ref_delay),
             "Cspine clk_out 0  1p",
             "",
             "*------------------------------------------------------------------ analog blocks",
             "Xtop vdd 0 ref en rst_mmd rst_pre " + " ".join(analog[:-1])
             + " clk_out ld early late ref_buf ref_d fb_d div " + " ".join(bus("ph", 8)) + " dco_fast boxtick_analog",
             "",
             "*------------------------------------------------------------------ logic",
             *bridges(where, ["rstn", "early", "ld"], COSIM_OUT, vvp),
             *cells(COSIM_OUT, {}),
             f".ic {KICK}"]
    saved = (["v(ref)", "v(ref_d)", "v(fb_d)", "v(div)", "v(ld)", "v(early)", "v(clk_out)", "v(xtop.xclk.dco_out)",
              "i(vdd)"] + [f"v({name})" for name in bus("fine", 10) + bus("mod", 3)])
    return "\n".join(lines + control("run", saved, RUN_STEP, stop)) + "\n"


def codes_at(waves, names, times, vdd):
    return measure.bus_values(waves["time"], [waves[f"v({name})"] for name in names], times, vdd / 2)


def phase_run(where, fits, folder, log):
    """DCO phase through the held cycles, without the cancellation path, for the run's reference phase."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = where["vdd"]
    parameters = transistor_parameters(fits)
    vvp = compile_logic(folder, "loop_cosim.sv", "loop_cosim", parameters)
    first = RUN_HOLD
    # The last held ld edge comes 45.5 to 45.7 ns after the release at tt, ss and ff.
    stop = RESET_AT + (first + 0.6) * REF_PERIOD
    waves, minutes, _, cost = simulate(where, folder, "phase", phase_deck(where, vvp, stop))
    log(f"phase run: {minutes:.1f} min")
    divs = rises(waves, "v(div)", vdd, RESET_AT)
    if divs.size < first + 1:
        raise BenchError(f"{divs.size} div edges in the phase run, {first + 1} needed")
    # the DCO against its fitted table in the held cycles, each read between ld edges
    loads = rises(waves, "v(ld)", vdd, RESET_AT)[:first + 1]
    if loads.size < first + 1:
        raise BenchError(f"{loads.size} ld edges in the phase run, {first + 1} needed")
    clock = rises(waves, "v(xclk.dco_out)", vdd)
    held = measure.cycle_periods(clock, loads[:-1] + FINE_SETTLE, loads[1:])
    codes = codes_at(waves, bus("fine", 10), loads[:-1] + 1e-9, vdd)
    table = block_fits.dco_table(fits)
    selects = divs[first] + 0.2e-9
    return {"div": float(divs[first]), "minutes": minutes, "cost": cost_figures("phase_run", cost, stop),
            "offset_ppm": float(np.mean(1 / (held * table[codes]) - 1) * 1e6),
            "ref_pin_delay": float(np.min(np.mod(rises(waves, "v(ref)", vdd), REF_PERIOD))),
            "nf": int(codes_at(waves, ["l_" + name for name in bus("nf", 5)], [selects], vdd)[0]),
            "nr": int(codes_at(waves, ["l_" + name for name in bus("nr", 3)], [selects], vdd)[0])}


def transistor_parameters(fits):
    # The trims only reach the lines, so the phase run may compile the logic before they are known.
    parameters = logic_parameters(fits | {"trim_r": fits.get("trim_r", 0), "trim_f": fits.get("trim_f", 0)},
                                  1, RUN_HOLD, RUN_SHIFT)
    return parameters | {"BandPreset": fits["band"]}


def transistor_run(where, fits, phase, folder, log):
    folder = Path(folder)
    parameters = transistor_parameters(fits)
    vvp = compile_logic(folder, "loop_cosim.sv", "loop_cosim", parameters)
    ref_ramp = (phase["div"] + block_fits.tap_delay(fits, "fb", phase["nf"])
                - block_fits.tap_delay(fits, "ref", phase["nr"]) - PRESET_S - phase["ref_pin_delay"])
    stop = RESET_AT + (RUN_HOLD + RUN_CYCLES + 0.5) * REF_PERIOD
    waves, minutes, reversals, cost = simulate(where, folder, "run",
                                               transistor_deck(where, vvp, float(np.mod(ref_ramp, REF_PERIOD)), stop))
    log(f"transistor run: {minutes:.1f} min, {waves['time'].size} time points")
    return {"folder": folder, "waves": waves, "kp": parameters["KpPreset"],
            "figures": {"transistor_minutes": minutes + phase["minutes"], "phase_run_minutes": phase["minutes"],
                        "transistor_run_minutes": minutes,
                        "transistor_cosim_reversals": reversals, "preset_offset_ppm": phase["offset_ppm"],
                        "transistor_points_per_ns": waves["time"].size / (stop * 1e9),
                        **phase["cost"], **cost_figures("transistor_run", cost, stop)}}


def transistor_figures(where, fits, folder, waves, kp):
    vdd = where["vdd"]
    first = RUN_HOLD
    divs = rises(waves, "v(div)", vdd, RESET_AT)
    loads = rises(waves, "v(ld)", vdd, RESET_AT)
    if divs.size < first + RUN_CYCLES or loads.size < first + RUN_CYCLES:
        raise BenchError(f"{divs.size} div and {loads.size} ld edges in the transistor run")
    reference = rises(waves, "v(ref_d)", vdd, divs[0] - 2e-9)
    feedback = rises(waves, "v(fb_d)", vdd, divs[0] - 2e-9)
    difference = measure.time_differences(reference, feedback, REF_PERIOD / 4)
    start = int(np.argmin(np.abs(reference - divs[first])))
    steps = difference[start:start + RUN_SHIFT]

    # count of every divider cycle against the modulus latched at its first edge
    clock = rises(waves, "v(xtop.xclk.dco_out)", vdd)
    moduli = 12 + codes_at(waves, bus("mod", 3), divs[:-1] + fits["div_width_s"] / 2, vdd)
    count = measure.count_errors(clock, divs, moduli)

    # decisions against the measured difference, and periods against the fine code
    decisions = measure.levels_at(waves["time"], waves["v(early)"], reference + 2e-9, vdd / 2)
    wrong = measure.decision_errors(difference, decisions, abs(fits["saff_offset_s"]) + GUARD)
    codes = codes_at(waves, bus("fine", 10), loads[:-1] + 1e-9, vdd)
    periods = measure.cycle_periods(clock, loads[:-1] + FINE_SETTLE, loads[1:])
    tolerance = PERIOD_SHARE * fits["kdco_ppm"] * 1e-6 * float(np.median(periods))
    moved = measure.period_errors(codes, periods, tolerance)

    # shift, power
    window = waves["time"] >= loads[first]
    pulse = measure.pulse_min_pct(waves["time"][window], waves["v(clk_out)"][window], vdd / 2)
    power = measure.average_power(waves["time"], -waves["i(vdd)"], vdd, reference[-6], reference[-1])
    np.savetxt(Path(folder) / "differences.txt", np.column_stack([reference, difference, decisions]),
               header="ref_d_s fb_minus_ref_s early")
    figures = {
        "count_errors":           count,
        "sign_errors":            wrong + moved,
        "decision_errors":        wrong,
        "period_errors":          moved,
        "pulse_min_pct":          pulse,
        "power_mw":               power * 1e3,
        "first_difference_ps":    difference[start] * 1e12,
        "run_cycles":             reference.size - start,
    }
    response = step_model(fits, difference[start], steps.size, "acq16", kp)
    figures["agreement_pct"] = measure.agreement_pct(steps, response, difference[start])
    return figures


def step_model(fits, preset, cycles, gear, kp):
    """The model's noiseless response to the run's first difference, one value a cycle."""
    try:
        response = model.step_response(fits, preset, cycles, gear, kp)
    except ValueError as error:
        raise BenchError(f"model step response: {error}") from None
    return np.asarray(response, dtype=float)[:cycles]


# ---------------------------------------------------------------- benches
def print_figures(figures):
    for name, value in figures.items():
        for item in (value if isinstance(value, (list, tuple)) else [value]):
            print(f"{name} = {float(item):.6g}", flush=True)


def model_bench(fits):
    try:
        figures = model.figures(fits)
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"model: {error}") from None
    print_figures(figures)


def loop_bench(where, log):
    """Fits and both runs in two lanes, each run starting as soon as the fits it needs are in."""
    folder = Path(where["folder"])
    fit_folder = folder / "fits"
    started = time.monotonic()
    dco_ready, lines_ready = Future(), Future()
    minutes = {}

    def clock_lane():
        dco_found = block_fits.publish(dco_ready, block_fits.timed, minutes, "fit_dco_minutes", block_fits.dco_part,
                                       where, NINT, NFRAC, fit_folder)
        phase = phase_run(where, dco_found, folder / "transistor", log)
        return transistor_run(where, dco_found | lines_ready.result(), phase, folder / "transistor", log)

    # The DCO's fits take longer than the lines', so the detector's offset and ramp fill the wait
    # before the settling run, which needs neither.
    def line_lane():
        lines_found = block_fits.publish(lines_ready, block_fits.timed, minutes, "fit_line_minutes",
                                         block_fits.line_part, where, NINT, NFRAC, fit_folder, log)
        detector = block_fits.timed(minutes, "fit_detector_minutes", block_fits.detector_part, where, fit_folder,
                                    lines_found, log)
        detector |= block_fits.timed(minutes, "fit_ramp_minutes", block_fits.ramp_part, where, fit_folder, lines_found)
        return settling_run(where, dco_ready.result() | lines_found, folder / "settle", log), detector

    with ThreadPoolExecutor(max_workers=2) as pool:
        clock_job, line_job = pool.submit(clock_lane), pool.submit(line_lane)
        failures = [str(job.exception()) for job in (clock_job, line_job) if job.exception() is not None]
    if failures:
        raise BenchError("; ".join(failures))
    transistor = clock_job.result()
    settle, detector = line_job.result()
    fits = block_fits.assemble(where, NINT, NFRAC, fit_folder, dco_ready.result(), lines_ready.result() | detector,
                               None, minutes)
    print_fits(fits)

    results = minutes | settle["figures"] | transistor["figures"]
    for name, compute in (("settling run", lambda: settle_figures(where, fits, settle["folder"], settle["waves"],
                                                                 settle["first_div"], settle["kp"])),
                          ("transistor run", lambda: transistor_figures(where, fits, transistor["folder"],
                                                                       transistor["waves"], transistor["kp"]))):
        try:
            results |= compute()
        except (measure.MeasureError, BenchError) as error:
            failures.append(f"{name}: {error}")
    results["loop_minutes"] = (time.monotonic() - started) / 60
    print_figures(results)
    (folder / "loop_figures.json").write_text(json.dumps(results, indent=1) + "\n")
    if failures:
        raise BenchError("; ".join(failures))


def print_fits(fits):
    print_figures({
        "fit_band":          fits["band"],
        "fit_kdco_ppm":      fits["kdco_ppm"],
        "fit_preset_fine15": fits["preset_fine15"],
        "fit_trim_f":        fits["trim_f"],
        "fit_trim_r":        fits["trim_r"],
        "fit_tau_f_ps":      fits["tau_f_s"] * 1e12,
        "fit_tau_r_ps":      fits["tau_r_s"] * 1e12,
        "fit_div_delay_ps":  fits["div_delay_s"] * 1e12,
        "fit_ld_delay_ns":   fits["ld_delay_s"] * 1e9,
        "fit_fine_settle_ns": fits["fine_settle_s"] * 1e9,
        "fit_offset_ps":     fits["saff_offset_s"] * 1e12,
    })


def main(mode):
    if mode not in ("model", "loop"):
        raise BenchError(f"the bench is model or loop, not {mode!r}")
    where = spice.corner()

    def log(text):
        print(text, file=sys.stderr, flush=True)

    # The three loop benches start last and run longest, so they set the end of a whole sign-off run.
    # Their ngspice runs take the cores first where the machine is oversubscribed.
    if mode == "loop":
        try:
            os.nice(LOOP_NICE)
        except OSError as error:
            log(f"loop bench kept its priority: {error}")
        loop_bench(where, log)
        return
    fits = block_fits.measure(where, NINT, NFRAC, Path(where["folder"]) / "fits", log)
    print_fits(fits)
    print_figures(fits["fit_step_minutes"] | {"fit_minutes": fits["fit_minutes"]})
    model_bench(fits)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (spice.SimulationError, measure.MeasureError, BenchError, block_fits.FitError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
