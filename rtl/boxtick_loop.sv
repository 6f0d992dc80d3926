// ----------------------------------------------------------------------------
// boxtick_loop.sv  loop datapath on the divider's ld strobe
// ----------------------------------------------------------------------------
module boxtick_loop #(
  parameter int unsigned GearWindow         = 32,
  parameter int unsigned LmsThreshold       = 1024,
  parameter int unsigned TrimEndUpdates     = 256,
  parameter bit          TrimIncreasesDelay = 1'b1,
  parameter bit          RegulateKp         = 1'b0
) (
  input  logic        clk_ld_i,
  input  logic        rst_ni,
  input  logic        early_i,
  input  logic [4:0]  nint_i,
  input  logic [15:0] nfrac_i,
  input  logic        run_i,
  input  logic        align_ni,
  input  logic [14:0] word_i,
  input  logic [1:0]  gear_i,
  input  logic [11:0] kp_i,
  input  logic [7:0]  trim_r_i,
  input  logic [7:0]  trim_f_i,
  input  logic        cal_enable_i,
  output logic [9:0]  fine_o,
  output logic [2:0]  mod_o,
  output logic [2:0]  nr_o,
  output logic [4:0]  nf_o,
  output logic [7:0]  trim_r_o,
  output logic [7:0]  trim_f_o,
  output logic [14:0] word_o,
  output logic [1:0]  gear_o,
  output logic        cal_fail_o,
  output logic        decision_o,
  output logic [11:0] kp_o
);

  logic        decision_q;
  logic        restart_n;
  logic [15:0] residue;
  logic [4:0]  q_used;
  logic [2:0]  r_used;
  logic [14:0] word;
  logic [9:0]  code;
  logic [4:0]  dither, dither_next;
  logic        spread_f, spread_r, fail_f, fail_r, calibrate;
  logic [11:0] kp;
  logic [1:0]  probe;

  // ---------------------------------------------------------------- decision capture
  // Every block acts on the decision one ld later. early_i settles only about 1.4 ns before ld
  // at 900 MHz, which leaves no time for the filter's adders.
  always_ff @(posedge clk_ld_i or negedge rst_ni) begin
    if (!rst_ni) begin
      decision_q <= 1'b0;
    end else begin
      decision_q <= early_i;
    end
  end

  // ---------------------------------------------------------------- modulator and selects
  // ALIGN restarts the mmd on a reference edge, and the residue must restart with it or the lines
  // cancel a phase the divider no longer has. The clear is asynchronous because clk_ld stops while
  // the mmd is held, and it is released with the mmd, well over a DCO cycle count before the first ld.
  assign restart_n = rst_ni & align_ni;

  frac_modulator u_modulator (
    .clk_i     (clk_ld_i),
    .rst_ni    (restart_n),
    .nint_i    (nint_i),
    .nfrac_i   (nfrac_i),
    .mod_o     (mod_o),
    .residue_o (residue)
  );

  line_select u_select (
    .clk_i     (clk_ld_i),
    .rst_ni    (restart_n),
    .residue_i (residue),
    .nf_o      (nf_o),
    .nr_o      (nr_o),
    .q_o       (q_used),
    .r_o       (r_used)
  );

  // ---------------------------------------------------------------- K_P regulation
  // TRACK's K_P comes from the regulator, which follows kp_i elsewhere. Without regulation the
  // filter takes kp_i directly and no probe. The regulator registers kp_i, so with it kp_i must
  // hold for three ld before run_i rises.
  if (RegulateKp) begin : gen_regulator
    kp_regulator u_regulator (
      .clk_i    (clk_ld_i),
      .rst_ni   (rst_ni),
      .enable_i (run_i && gear_o == 2'd3),
      .early_i  (decision_q),
      .kp_i     (kp_i),
      .kp_o     (kp),
      .probe_o  (probe)
    );
  end else begin : gen_fixed_kp
    assign kp    = kp_i;
    assign probe = 2'b00;
  end

  // ---------------------------------------------------------------- PI filter and DAC
  loop_filter #(
    .GearWindow (GearWindow)
  ) u_filter (
    .clk_i        (clk_ld_i),
    .rst_ni       (rst_ni),
    .early_i      (decision_q),
    .run_i        (run_i),
    .word_i       (word_i),
    .gear_i       (gear_i),
    .kp_i         (kp),
    .probe_i      (probe),
    .dither_i     (dither),
    .word_o       (word),
    .code_o       (code),
    .dither_o     (dither_next),
    .gear_o       (gear_o)
  );

  fine_dither u_dither (
    .clk_i  (clk_ld_i),
    .rst_ni (rst_ni),
    .code_i (code),
    .acc_i  (dither_next),
    .acc_o  (dither),
    .code_o (fine_o)
  );

  // ---------------------------------------------------------------- line calibration
  // A line that runs out of trim stops both, so that neither chases the other's error.
  assign calibrate = run_i & cal_enable_i & ~(fail_f | fail_r);

  // A longer tau_f delays the feedback edge most on large q, so late decisions there shorten it.
  // The r regressor weighs tau_f - tau_r, so late decisions on large r lengthen tau_r.
  sign_lms #(
    .CodeWidth   (5),
    .RaiseOnLate (!TrimIncreasesDelay),
    .Threshold   (LmsThreshold),
    .EndUpdates  (TrimEndUpdates),
    .MeanPreset  (1920)
  ) u_lms_f (
    .clk_i    (clk_ld_i),
    .rst_ni   (rst_ni),
    .load_i   (~run_i),
    .trim_i   (trim_f_i),
    .enable_i (calibrate),
    .early_i  (decision_q),
    .code_i   (q_used),
    .trim_o   (trim_f_o),
    .spread_o (spread_f),
    .fail_o   (fail_f)
  );

  sign_lms #(
    .CodeWidth   (3),
    .RaiseOnLate (TrimIncreasesDelay),
    .Threshold   (LmsThreshold),
    .EndUpdates  (TrimEndUpdates),
    .MeanPreset  (896)
  ) u_lms_r (
    .clk_i    (clk_ld_i),
    .rst_ni   (rst_ni),
    .load_i   (~run_i),
    .trim_i   (trim_r_i),
    .enable_i (calibrate),
    .early_i  (decision_q),
    .code_i   (r_used),
    .trim_o   (trim_r_o),
    .spread_o (spread_r),
    .fail_o   (fail_r)
  );

  // ---------------------------------------------------------------- outputs
  assign word_o     = word;
  assign cal_fail_o = fail_f | fail_r;
  assign decision_o = decision_q;
  assign kp_o       = kp;

endmodule
