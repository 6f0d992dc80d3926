# ----------------------------------------------------------------------------
# test_rtl_gate.py  gated logic against free clocks, edge by edge
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# reference gate: the clock passes whatever the enable
PASS_THROUGH = """// ----------------------------------------------------------------------------
// clock_gate.sv  pass-through gate, every clock free
// ----------------------------------------------------------------------------
module clock_gate (
  input  logic clk_i,
  input  logic enable_i,
  output logic clk_o
);

  assign clk_o = clk_i;

endmodule
"""

# Where a gate is also a load enable, the free copy takes the enable back into the flop.
LOAD_ENABLES = [
    ("registers.sv", "        curve_q[point] <= curve_data;",
     "        if (curve_load[point]) curve_q[point] <= curve_data;"),
    ("monitor_counter.sv", "    end else begin\n      count_start_q <= count_i;",
     "    end else if (clear_i || window_end) begin\n      count_start_q <= count_i;"),
    ("bus_snapshot.sv", "      held_q <= data_i;", "      if (cycle_q == '0) held_q <= data_i;"),
    ("bus_snapshot.sv", "      data_q <= held_q;", "      if (toggle_sync != toggle_last_q) data_q <= held_q;"),
]

# wrong enable: the FLL's clock no longer wakes on an apply
WRONG_FILE    = "boxtick_top.sv"
WRONG_FROM    = ".enable_i (fll_busy || fll_start || apply)"
WRONG_TO      = ".enable_i (fll_busy || fll_start)"
WRONG_HEADING = """// DELIBERATE TEST BUG, written by tests/test_rtl_gate.py: the FLL's clock gate
// misses the apply term. A comparison against free clocks must catch it.
"""

REF_CYCLES = 24000
SEED       = 7

# All builds see the same stimulus. The count follows band_o and fine_o, so a divergence also
# moves the stimulus, and the first differing line is the first differing edge.
BENCH = r"""
`timescale 1ps/1ps
module tb_gate;
  logic        clk_ref = 0, clk_ld = 0, rst_n = 0, early = 0;
  logic [7:0]  ph = 0;
  logic        psel = 0, penable = 0, pwrite = 0;
  logic [7:0]  paddr = 0;
  logic [31:0] pwdata = 0, prdata;
  logic        pready, pslverr, bias_en, mmd_rst, pre_rst, dco_fast, lock, lol, alarm;
  logic [5:0]  band;
  logic [9:0]  fine;
  logic [2:0]  mod, nr;
  logic [4:0]  nf;
  logic [7:0]  trim_r, trim_f;
  integer      trace, seed, ref_cycles, running, locked, writes;
  string       trace_name;

  boxtick_top dut (
    .clk_ref_i (clk_ref), .clk_ld_i (clk_ld), .clk_pre_i (ph[7]), .rst_ni (rst_n), .ph_i (ph),
    .early_i (early), .psel_i (psel), .penable_i (penable), .pwrite_i (pwrite), .paddr_i (paddr),
    .pwdata_i (pwdata), .prdata_o (prdata), .pready_o (pready), .pslverr_o (pslverr),
    .band_o (band), .fine_o (fine), .mod_o (mod), .nr_o (nr), .nf_o (nf), .trim_r_o (trim_r),
    .trim_f_o (trim_f), .bias_en_o (bias_en), .mmd_rst_o (mmd_rst), .pre_rst_o (pre_rst),
    .dco_fast_o (dco_fast), .lock_o (lock), .lol_o (lol), .monitor_alarm_o (alarm));

  // clocks
  always #10000 clk_ref = !clk_ref;
  always #9730  clk_ld  = !clk_ld;

  // DCO phases, one Johnson step a DCO cycle near 800 MHz
  integer step;

  always begin
    step = $isunknown({band, fine}) ? 1250 : 1250 + 2 * (32 - integer'(band)) - (integer'(fine) - 512) / 32;
    #(step);
    ph = {ph[6:0], !ph[7]};
  end

  // decisions
  always @(posedge clk_ld) begin
    #2000 early = ($random(seed) % 8) < 4;
  end

  // outputs, just after every edge
  always @(posedge clk_ref) begin
    #1 $fdisplay(trace, "%0t r %h %b %b %h %b%b%b%b %b%b%b", $time, prdata, pready, pslverr, band,
                 bias_en, mmd_rst, pre_rst, dco_fast, lock, lol, alarm);
    ref_cycles = ref_cycles + 1;
    if (dut.run) running = running + 1;
    if (lock) locked = locked + 1;
  end

  always @(posedge clk_ld) begin
    #1 $fdisplay(trace, "%0t l %h %h %h %h %h %h", $time, fine, mod, nr, nf, trim_r, trim_f);
  end

  // edges of the gated clocks, in all and while the loop runs
  integer fll_edges = 0, band_edges = 0, control_edges = 0;
  integer fll_running = 0, band_running = 0, control_running = 0;

  always @(posedge dut.u_fll.clk_i) begin
    fll_edges = fll_edges + 1;
    if (dut.run) fll_running = fll_running + 1;
  end

  always @(posedge dut.u_band.clk_i) begin
    band_edges = band_edges + 1;
    if (dut.run) band_running = band_running + 1;
  end

  always @(posedge dut.u_registers.clk_control) begin
    control_edges = control_edges + 1;
    if (dut.run) control_running = control_running + 1;
  end

  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data);
    @(posedge clk_ref) #1000;
    psel = 1; pwrite = write; paddr = address; pwdata = data;
    @(posedge clk_ref) #1000;
    penable = 1;
    @(posedge clk_ref) #1000;
    psel = 0; penable = 0; pwrite = 0;
    if (write) writes = writes + 1;
  endtask

  // The loop of this bench has no plant and never locks, so the lock detector's flag is forced
  // now and then. Each rise takes the loop's trims into the curve.
  always begin
    repeat (1500 + $unsigned($random(seed)) % 3000) @(posedge clk_ref);
    #1000 force dut.lock = 1'b1;
    repeat (100 + $unsigned($random(seed)) % 1000) @(posedge clk_ref);
    #1000 release dut.lock;
  end

  // register traffic, with restarts on new channels, presets, curve points and reads
  always begin
    repeat (200 + $unsigned($random(seed)) % 2500) @(posedge clk_ref);
    case ($unsigned($random(seed)) % 12)
      0: begin
        apb(1, 8'h04, 12 + $unsigned($random(seed)) % 8);
        apb(1, 8'h08, $random(seed));
        apb(1, 8'h00, 32'h7);
      end
      1: apb(1, 8'h00, {29'd0, 1'b1, $random(seed) % 2 == 0, 1'b1});
      2: apb(1, 8'h0c, $random(seed));
      3: apb(1, 8'h10, $random(seed));
      4: apb(1, 8'h14, $random(seed));
      5: apb(1, 8'h34, $random(seed));
      6: apb(1, 8'h40 + 4 * ($unsigned($random(seed)) % 8), $random(seed));
      7: apb(0, 8'h18, 0);
      default: apb(0, 4 * ($unsigned($random(seed)) % 20), 0);
    endcase
  end

  initial begin
    if (!$value$plusargs("trace=%s", trace_name)) $fatal(1, "no trace file");
    trace      = $fopen(trace_name, "w");
    seed       = SEED;
    ref_cycles = 0;
    running    = 0;
    locked     = 0;
    writes     = 0;
    #100000 rst_n = 1;
    wait (ref_cycles == REF_CYCLES / 2);
    #3333 rst_n = 0;
    #50000 rst_n = 1;
    wait (ref_cycles == REF_CYCLES);
    $display("ref_cycles = %0d", ref_cycles);
    $display("running_cycles = %0d", running);
    $display("locked_cycles = %0d", locked);
    $display("writes = %0d", writes);
    $display("fll_edges = %0d", fll_edges);
    $display("band_edges = %0d", band_edges);
    $display("control_edges = %0d", control_edges);
    $display("fll_running = %0d", fll_running);
    $display("band_running = %0d", band_running);
    $display("control_running = %0d", control_running);
    $fclose(trace);
    $finish;
  end

endmodule
"""


def copy_rtl(folder):
    sources = folder / "rtl"
    sources.mkdir()
    for source in sorted((ROOT / "rtl").glob("*.sv")):
        (sources / source.name).write_text(source.read_text())
    return sources


def patch(sources, name, old, new, heading=""):
    target = sources / name
    text = target.read_text()
    assert text.count(old) == 1, f"{name} no longer holds:\n{old}"
    target.write_text(heading + text.replace(old, new))


def build(folder, sources):
    bench = folder / "tb_gate.sv"
    bench.write_text(BENCH.replace("SEED", str(SEED)).replace("REF_CYCLES", str(REF_CYCLES)))
    image = folder / "tb_gate.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_gate", str(bench),
                             *map(str, sorted(sources.glob("*.sv")))], capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"iverilog stopped:\n{result.stderr}")
    return image


def simulate(image, trace):
    result = subprocess.run(["vvp", "-n", str(image), f"+trace={trace}"], capture_output=True, text=True,
                            check=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            figures[name.strip()] = int(number)
    if "ref_cycles" not in figures:
        raise AssertionError(f"the bench printed no figures:\n{result.stdout}{result.stderr}")
    return figures, trace.read_text().splitlines()


def run(folder, sources):
    return simulate(build(folder, sources), folder / "trace.txt")


def first_difference(trace_free, trace_gated):
    for line, (free, gated) in enumerate(zip(trace_free, trace_gated)):
        if free != gated:
            return f"first difference at line {line}:\nfree  {free}\ngated {gated}"
    if len(trace_free) != len(trace_gated):
        return f"traces of {len(trace_free)} and {len(trace_gated)} lines"
    return None


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    free = tmp_path_factory.mktemp("free")
    free_sources = copy_rtl(free)
    (free_sources / "clock_gate.sv").write_text(PASS_THROUGH)
    for name, old, new in LOAD_ENABLES:
        patch(free_sources, name, old, new)
    gated = tmp_path_factory.mktemp("gated")
    return run(free, free_sources), run(gated, ROOT / "rtl")


def test_outputs_match_edge_by_edge(runs):
    (figures_free, trace_free), (figures_gated, trace_gated) = runs
    assert figures_free["ref_cycles"] == figures_gated["ref_cycles"] == REF_CYCLES
    assert len(trace_free) > 2 * REF_CYCLES
    difference = first_difference(trace_free, trace_gated)
    assert difference is None, difference


def test_wrong_enable_is_caught(runs, tmp_path):
    (_, trace_free), _ = runs
    sources = copy_rtl(tmp_path)
    patch(sources, WRONG_FILE, WRONG_FROM, WRONG_TO, WRONG_HEADING)
    _, trace_wrong = run(tmp_path, sources)
    assert first_difference(trace_free, trace_wrong) is not None


def test_free_build_runs_every_clock(runs):
    (figures, _), _ = runs
    assert figures["fll_edges"] == figures["band_edges"] == figures["control_edges"] == REF_CYCLES


def test_bench_reaches_the_running_loop(runs):
    (figures, _), _ = runs
    assert figures["running_cycles"] > REF_CYCLES / 2
    assert figures["writes"] >= 10


def test_idle_blocks_lose_their_clock(runs):
    _, (figures, _) = runs
    print(figures)
    # Each restart runs BAND and the FLL once more, about 230 and 560 reference cycles.
    starts = figures["ref_cycles"] - figures["running_cycles"]
    assert 200 < figures["band_edges"] < starts
    assert 500 < figures["fll_edges"] < starts
    assert figures["band_running"] == figures["fll_running"] == 0
    # three cycles an APB write, one for an apply and one for a restart's end
    assert figures["writes"] <= figures["control_edges"] <= 5 * figures["writes"] + 4
    assert figures["control_running"] < figures["control_edges"]


# ---------------------------------------------------------------- the gate's simulation model
CELL_BENCH = r"""
`timescale 1ps/1ps
module tb_cell;
  logic clk = 0, enable = 0, gated;
  integer rises = 0, runts = 0;
  realtime rose;

  clock_gate dut (.clk_i (clk), .enable_i (enable), .clk_o (gated));

  always #5000 clk = !clk;

  always @(posedge gated) begin
    rises = rises + 1;
    rose  = $realtime;
    if (!clk) runts = runts + 1;
  end

  always @(negedge gated) if ($realtime - rose != 5000) runts = runts + 1;

  // Enable changes while clk is high and while it is low, on edges 2 to 9.
  initial begin
    #12000 enable = 1;
    #6000  enable = 0;
    #4000  enable = 1;
    #30000 enable = 0;
    #3500  enable = 1;
    #1000  enable = 0;
    #40000;
    $display("rises = %0d", rises);
    $display("runts = %0d", runts);
    $finish;
  end
endmodule
"""


def test_gate_model_passes_whole_pulses(tmp_path):
    bench = tmp_path / "tb_cell.sv"
    bench.write_text(CELL_BENCH)
    image = build_cell(tmp_path, bench)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    # Enable is latched while clk is low, so only the rises at 15, 25, 35 and 45 ns pass.
    assert figures == {"rises": "4", "runts": "0"}, result.stdout


def build_cell(folder, bench):
    image = folder / "tb_cell.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_cell", str(bench),
                             str(ROOT / "rtl" / "clock_gate.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"iverilog stopped:\n{result.stderr}")
    return image
