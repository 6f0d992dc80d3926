`timescale 1fs/1fs
// ----------------------------------------------------------------------------
// loop_preset.sv  loop datapath held, released and shifted by presets
// ----------------------------------------------------------------------------
module loop_preset #(
  parameter int unsigned HoldCycles         = 4,
  parameter int unsigned ShiftAfter         = 0,
  parameter int unsigned GearWindow         = 32,
  parameter int unsigned LmsThreshold       = 1024,
  parameter int unsigned TrimEndUpdates     = 256,
  parameter bit          TrimIncreasesDelay = 1'b1
) (
  input  logic        ld_i,
  input  logic        rst_ni,
  input  logic        early_i,
  input  logic [4:0]  nint_i,
  input  logic [15:0] nfrac_i,
  input  logic [14:0] word_i,
  input  logic [1:0]  gear_i,
  input  logic [11:0] kp_i,
  input  logic [7:0]  trim_r_i,
  input  logic [7:0]  trim_f_i,
  output logic [9:0]  fine_o,
  output logic [2:0]  mod_o,
  output logic [2:0]  nr_o,
  output logic [4:0]  nf_o,
  output logic [7:0]  trim_r_o,
  output logic [7:0]  trim_f_o,
  output logic [14:0] word_o,
  output logic [1:0]  gear_o,
  output logic        cal_fail_o,
  output logic        run_o,
  output logic        started_o
);

  if (HoldCycles < 1) begin : gen_hold_check
    $error("HoldCycles must be at least 1, so that the filter loads its presets");
  end

  // ---------------------------------------------------------------- hold, run and shift
  // run rises on the HoldCycles-th ld after reset, so the filter takes its first step one ld later.
  int unsigned ld_count  = 0;
  int unsigned run_count = 0;
  logic        started   = 1'b0;
  logic        run       = 1'b0;

  always @(posedge ld_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ld_count  <= 0;
      run_count <= 0;
      started   <= 1'b0;
      run       <= 1'b0;
    end else begin
      ld_count <= ld_count + 1;
      started  <= 1'b1;
      if (ld_count + 1 >= HoldCycles) run <= 1'b1;
      if (run) run_count <= run_count + 1;
    end
  end

  // The window is preset one ld before its close, as a gear's second window, full and centred on
  // the integral with balanced decisions, so that the settle rule fires on ld ShiftAfter after run.
  always @(negedge ld_i) begin
    if (rst_ni && run && ShiftAfter > 0 && run_count + 1 == ShiftAfter) begin
      u_loop.u_filter.window_count_q = '1;
      u_loop.u_filter.window_sum_q   = u_loop.u_filter.integ_q * (GearWindow - 1);
      u_loop.u_filter.word_sum_q     = u_loop.u_filter.integ_q * (GearWindow - 1);
      u_loop.u_filter.early_count_q  = GearWindow / 2;
      u_loop.u_filter.reference_q    = u_loop.u_filter.integ_q;
      u_loop.u_filter.pending_q      = 1'b0;
      u_loop.u_filter.first_q        = 1'b0;
    end
  end

  assign run_o     = run;
  assign started_o = started;

  // ---------------------------------------------------------------- datapath
  boxtick_loop #(
    .GearWindow         (GearWindow),
    .LmsThreshold       (LmsThreshold),
    .TrimEndUpdates     (TrimEndUpdates),
    .TrimIncreasesDelay (TrimIncreasesDelay)
  ) u_loop (
    .clk_ld_i     (ld_i),
    .rst_ni       (rst_ni),
    .early_i      (early_i),
    .nint_i       (nint_i),
    .nfrac_i      (nfrac_i),
    .run_i        (run),
    .align_ni     (1'b1),
    .word_i       (word_i),
    .gear_i       (gear_i),
    .kp_i         (kp_i),
    .trim_r_i     (trim_r_i),
    .trim_f_i     (trim_f_i),
    .cal_enable_i (1'b1),
    .fine_o       (fine_o),
    .mod_o        (mod_o),
    .nr_o         (nr_o),
    .nf_o         (nf_o),
    .trim_r_o     (trim_r_o),
    .trim_f_o     (trim_f_o),
    .word_o       (word_o),
    .gear_o       (gear_o),
    .cal_fail_o   (cal_fail_o),
    .decision_o   ()
  );

endmodule
