#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py  mmd and prescaler counted at the DCO's fastest code
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boxtick import measure, spice  # noqa: E402

# ---------------------------------------------------------------- plan
CYCLES      = 6             # counted divider cycles at each fixed modulus
STEP_BEFORE = 4             # cycles at 12 before the modulus is written
STEP_AFTER  = 2             # cycles counted after the write
START       = 12e-9         # ring start-up and eight edges of reset before rst falls
RELEASE     = 100e-12       # fall time of rst at its source
PROBE       = 6e-9          # probe window after the start-up
STEPS       = 30            # time steps a DCO period, every delay within 1 ps of 50
SCOUT_STEP  = 33e-12        # the probe's first, coarse run, about 23 steps a cycle at tt
SCOUT_STOP  = 6e-9
SCOUT_EDGES = (3, 5)        # rising input edges that give its period
CLEARANCE   = 100e-12       # least time from rst's mid-supply crossing to an input edge
SPARE       = 8             # input periods run past the last counted edge
MARGIN      = 1.05          # loaded DCO slower than the probe

CODE_LOAD   = 19e-15        # logic route, floor plan
CLOCK_WIRE  = 14e-15        # dco output route to mmd, prescaler and outbuf
OUTBUF_IN   = 6e-15         # outbuf input, charge over swing at tt
DIV_LOAD    = 13e-15        # 60 um route and the cancel block's fb inverter
PH_LOAD     = 21e-15        # 150 um route and a synchroniser's data pin
LD_WIRE     = 19e-15        # 150 um route to the logic
FLOP_CLOCK  = 2e-15         # a flop's clock pin, where no flop is placed
MARGIN_SPEED = 1.10         # the dividers' speed margin over the DCO's fastest code

BAND        = 0             # fastest band
FINE        = 1023          # fastest fine code

KIT = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfrtp_1"]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck
def clock_lines(where):
    """Bias and DCO at the fastest code, with their static inputs; the DCO drives net in."""
    vdd = where["vdd"]
    text = ["*------------------------------------------------------------------ bias and dco",
            "Ren    vdd    en  1k",
            "Xbias  vdd 0 en nbias pbias iref_dl bias",
            "Cwn    nbias  0  5f",
            "Cwp    pbias  0  5f",
            "XMdl   iref_dl iref_dl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "Xdco   vdd 0 nbias pbias " + " ".join(f"band{bit}" for bit in range(5, -1, -1)) + " "
            + " ".join(f"fine{bit}" for bit in range(9, -1, -1)) + " in fast dco",
            "Rfast  vdd    fast  1k"]
    for label, code, width in (("band", BAND, 6), ("fine", FINE, 10)):
        for bit in range(width):
            text += [f"R{label}{bit}  {'vdd' if (code >> bit) & 1 else '0'}  {label}{bit}  1k",
                     f"C{label}{bit}  {label}{bit}  0  {CODE_LOAD}"]
    text += [f"Cwin   in     0  {CLOCK_WIRE}",
             f"Cob    in     0  {OUTBUF_IN}",
             f"Cfast  fast   0  {CODE_LOAD}",
             "* The ring starts from its balanced operating point: hold one node low to kick it.",
             ".ic v(xdco.n1)=0"]
    return text


def margin_lines(where, period, start):
    """A copy of the DCO's output pair, its input a ring node driven by a source at the given period.

    The source's edges take a fifth of the period and pass the stage's 1 kohm into the node's 30 fF,
    so the dividers see the DCO's own edges at a frequency the DCO cannot reach.
    """
    edge = period / 5
    width = period / 2 - edge
    delay = (start + RELEASE / 2 + period / 2 - edge / 2) % period
    return ["*------------------------------------------------------------------ margin clock, dco output pair",
            f"Vclk   clk_src 0  PULSE(0 {where['vdd']} {delay:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.4e})",
            "Rclk   clk_src ring  1k",
            "Cring  ring   0  30f",
            "XMB1   tap    ring   0    0    sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "XMB2   tap    ring   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58",
            "XMB3   in     tap    0    0    sky130_fd_pr__nfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "XMB4   in     tap    vdd  vdd  sky130_fd_pr__pfet_01v8  w=5   l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58",
            "Cwtap  tap    0  1.6f",
            f"Cwin   in     0  {CLOCK_WIRE}",
            f"Cob    in     0  {OUTBUF_IN}"]


def deck(where, name, stop, period, modulus=None, write_at=None, margin=False, start=START):
    """One run: the DCO at its fastest code clocks the mmd and the prescaler.

    With a modulus, mod holds that value. Without one, mod comes from a flop clocked by ld,
    as in the logic, whose data input rises at write_at: 12 before its first ld edge after
    that, 19 from then on. Without a period the deck finds the DCO's period in a short coarse
    run and then steps STEPS a period of it.
    """
    vdd = where["vdd"]
    release = f"PWL(0 {vdd} {start:.6e} {vdd} {start + RELEASE:.6e} 0)"
    text = [f"* divider {name}", spice.preamble(where).rstrip(), spice.kit_cells(KIT).rstrip(), "",
            "*------------------------------------------------------------------ supplies",
            f"Vdd    vdd    0  {vdd}",
            "Vmmd   vdd    vdd_mmd  0",
            "Vpre   vdd    vdd_pre  0",
            ""] + (margin_lines(where, period, start) if margin else clock_lines(where))
    if modulus is not None:
        code = modulus - 12
        text += ["",
                 "*------------------------------------------------------------------ static codes, 1 kohm from the logic",
                 f"Vrst   rst_src 0  {release}",
                 "Rrm    rst_src rst_mmd  1k",
                 "Rrp    rst_src rst_pre  1k"]
        text += [f"Rm{bit}    {'vdd' if (code >> bit) & 1 else '0'}  mod{bit}  1k" for bit in range(3)]
        text += [f"Cld    ld     0  {LD_WIRE + FLOP_CLOCK}"]
    else:
        text += ["",
                 "*------------------------------------------------------------------ rst and mod through logic cells",
                 f"Vrst   rst_src 0  {release}",
                 "Xrm    rst_src 0 0 vdd vdd rst_mmd sky130_fd_sc_hd__buf_2",
                 "Xrp    rst_src 0 0 vdd vdd rst_pre sky130_fd_sc_hd__buf_2",
                 f"Vrb    rstb_src 0  PWL(0 0 {start:.6e} 0 {start + RELEASE:.6e} {vdd})",
                 f"Vd     write  0  PWL(0 0 {write_at:.6e} 0 {write_at + 100e-12:.6e} {vdd})",
                 "Xw     ld write rstb_src 0 0 vdd vdd word sky130_fd_sc_hd__dfrtp_1",
                 f"Cld    ld     0  {LD_WIRE}"]
        text += [f"Xm{bit}    word 0 0 vdd vdd mod{bit} sky130_fd_sc_hd__buf_2" for bit in range(3)]
    text += [f"Crm    rst_mmd 0  {CODE_LOAD}", f"Crp    rst_pre 0  {CODE_LOAD}"]
    text += [f"Cm{bit}    mod{bit} 0  {CODE_LOAD}" for bit in range(3)]
    text += ["",
             "*------------------------------------------------------------------ blocks and their loads",
             "Xmmd   vdd_mmd 0 in mod2 mod1 mod0 rst_mmd div ld mmd",
             "Xpre   vdd_pre 0 in rst_pre " + " ".join(f"ph{bit}" for bit in range(7, -1, -1)) + " prescaler",
             f"Cdiv   div    0  {DIV_LOAD}"]
    text += [f"Cph{bit}   ph{bit}  0  {PH_LOAD}" for bit in range(8)]
    waves = "v(in) v(div) v(ld) v(rst_mmd) v(mod0) v(mod2) " + " ".join(f"v(ph{bit})" for bit in range(8))
    # The TSPC nodes hold a few fC, about the default charge tolerance, and with it the step
    # control gives up on them now and then. Device bypass is left off although it saves a fifth
    # of a counting run, because at ff it makes source stepping fail on the operating point.
    text += ["",
             "*------------------------------------------------------------------ run",
             ".option method=trap chgtol=1e-15",
             spice.TRAN_OPTIONS,
             ".control",
             "set wr_singlescale"]
    if period is None:
        first, last = SCOUT_EDGES
        text += [f"tran {SCOUT_STEP:.4e} {SCOUT_STOP:.4e} 0 {SCOUT_STEP:.4e}",
                 f"meas tran scout_first when v(in)={vdd / 2:g} rise={first}",
                 f"meas tran scout_last when v(in)={vdd / 2:g} rise={last}",
                 f"let probe_step = (scout_last - scout_first) / {(last - first) * STEPS}",
                 "print probe_step",
                 f"tran $&probe_step {stop:.6e} 0 $&probe_step"]
    else:
        step = period / STEPS
        text += [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"]
    text += [f"wrdata {name}.txt {waves}",
             ".endc",
             ".end"]
    return "\n".join(text) + "\n"


WAVES = ["in", "div", "ld", "rst_mmd", "mod0", "mod2"] + [f"ph{bit}" for bit in range(8)]


def simulate(where, name, stop, period, **choice):
    log = spice.run(deck(where, name, stop, period, **choice), where["folder"], name)
    return spice.read_wrdata(where["folder"] / f"{name}.txt", WAVES), log


# ---------------------------------------------------------------- measures
def input_edges(waves, vdd):
    """Rising input edges from the first one after rst falls at the mmd, and the input period."""
    released = measure.crossings(waves["time"], waves["rst_mmd"], vdd / 2, "fall")
    if released.size != 1:
        raise BenchError(f"rst fell {released.size} times")
    edges = measure.crossings(waves["time"], waves["in"], vdd / 2, "rise")
    nearest = np.abs(edges - released[0]).min(initial=np.inf)
    if nearest < CLEARANCE:
        raise BenchError(f"rst crossed mid-supply {nearest * 1e12:.0f} ps from an input edge, inside its ramp")
    edges = edges[edges > released[0]]
    if edges.size < 8:
        raise BenchError(f"{edges.size} input edges after rst: the DCO did not run")
    return edges, float(np.median(np.diff(edges)))


def divider_cycles(waves, vdd, edges):
    """div rising edges after the first input edge, the index of the input edge that made each, and the delay."""
    div = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    div = div[div > edges[0]]
    index, delay = measure.launching_edges(edges, div)
    return div, index, delay


def count(waves, vdd, modulus, cycles):
    """Miscounts of one fixed-modulus run over its first divider cycles, with the edge figures.

    A cycle that is missing from the run counts as wrong and as one without ld. The ld delays
    are in input periods.
    """
    edges, period = input_edges(waves, vdd)
    div, index, delay = divider_cycles(waves, vdd, edges)
    counted = np.diff(index)[:cycles]
    wrong = int(np.sum(counted != modulus)) + cycles - counted.size

    ld = measure.crossings(waves["time"], waves["ld"], vdd / 2, "rise")
    delays, missing = measure.strobe_delays(div[:cycles + 1], ld)

    last = index[cycles] if index.size > cycles else modulus * cycles + 2
    phases = [waves[f"ph{bit}"] for bit in range(8)]
    johnson, states = measure.johnson_errors(waves["time"], phases, vdd / 2, edges[:last + 1], period)
    return {"wrong": wrong, "missing_ld": missing + cycles - counted.size, "johnson": johnson,
            "states": states, "first": int(index[0]) + 1 if index.size else 0, "period": period,
            "delay": delay[:cycles + 1], "ld": delays / period}


def applied_cycle(waves, vdd):
    """The divider cycle, counted from the first div edge after mod changes, that first runs at 19.

    Cycles that run at neither the old modulus nor the new one where expected count as wrong. The
    cycle is None if 19 never appears.
    """
    edges, period = input_edges(waves, vdd)
    div, index, _ = divider_cycles(waves, vdd, edges)
    written = measure.crossings(waves["time"], waves["mod0"], vdd / 2, "rise")
    if written.size != 1:
        raise BenchError(f"mod0 rose {written.size} times in the step run")
    after = np.nonzero(div > written[0])[0]
    lengths = np.diff(index)
    wrong, first = 0, None
    for cycle, start in enumerate(after, 1):
        if start >= lengths.size:
            break
        if lengths[start] == 19 and first is None:
            first = cycle
        elif lengths[start] != (19 if first else 12):
            wrong += 1
    wrong += int(np.sum(lengths[:after[0]] != 12)) if after.size else 1
    return first, wrong


def scout_step(log, period):
    """The step that the probe took from its coarse run, checked against the period it then measured."""
    step = spice.measures(log).get("probe_step")
    if step is None or not 0.8 < step * STEPS / period < 1.25:
        raise BenchError(f"the probe's coarse run gave a step of {step} s for a period of {period:.4e} s")
    return step


# ---------------------------------------------------------------- main
def probe_period(where):
    """The DCO's period with the dividers held in reset, and a release time for rst.

    Up to the release the counting runs repeat this run, so rst is made to cross mid-supply half a
    period after an input edge. An edge inside the release ramp is neither counted nor missed
    reliably, and the Johnson check would take it as a miscount. The probe steps from its own
    coarse estimate of the period and the counting runs from the probe's, so their edges differ
    by a few ps at the release; input_edges checks the clearance.
    """
    stop = START + PROBE
    waves, log = simulate(where, "probe", stop, None, modulus=12, start=stop + 1e-9)
    edges = measure.crossings(waves["time"], waves["in"], where["vdd"] / 2, "rise")
    period = 1 / measure.window_frequency(edges, START, stop, 4)
    scout_step(log, period)
    edge = edges[edges > START][0]
    return period, edge + period / 2 - RELEASE / 2


def run_length(period, edges, start):
    return start + (edges + SPARE) * period * MARGIN


def main():
    where = spice.corner()
    vdd = where["vdd"]
    period, start = probe_period(where)
    failures = 0

    # fixed moduli
    results = []
    for modulus in (12, 19):
        waves, _ = simulate(where, f"count{modulus}", run_length(period, modulus * CYCLES + 4, start), period,
                         modulus=modulus, start=start)
        results.append(count(waves, vdd, modulus, CYCLES))
    period = results[0]["period"]

    # both moduli again, MARGIN_SPEED above the DCO's fastest code
    fast = period / MARGIN_SPEED
    for modulus in (12, 19):
        waves, _ = simulate(where, f"margin{modulus}", run_length(fast, modulus * CYCLES + 4, start), fast,
                         modulus=modulus, margin=True, start=start)
        results.append(count(waves, vdd, modulus, CYCLES))
    for result in results:
        failures += result["wrong"] + result["missing_ld"] + result["johnson"]

    # a modulus written just after an ld edge, as the logic does
    edge_one = start + 2 * period
    write_at = edge_one + (12 * (STEP_BEFORE - 2) + 10) * period
    stop = run_length(period, 12 * STEP_BEFORE + 19 * STEP_AFTER + 2, start)
    step, _ = simulate(where, "step", stop, period, write_at=write_at, start=start)
    mod_cycle, wrong = applied_cycle(step, vdd)
    failures += wrong

    delays = np.concatenate([result["delay"] for result in results[:2]])
    strobes = np.concatenate([result["ld"] for result in results[:2]])
    if not strobes.size:
        raise BenchError("no divider cycle had its ld strobe")
    print(f"fin_mhz = {1e-6 / period:.1f}")
    print(f"margin_mhz = {1e-6 / results[2]['period']:.1f}")
    print(f"first_div_edge = {results[0]['first']}")
    print(f"johnson_states = {sum(result['states'] for result in results[:2])}")
    print(f"miscounts = {failures}")
    print(f"ld_delay_periods = {np.mean(strobes):.3f}")
    print(f"div_delay_ps = {np.mean(delays) * 1e12:.1f}")
    if mod_cycle is None:
        raise BenchError("the written modulus never appeared in the step run")
    print(f"mod_cycle = {mod_cycle}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, BenchError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
