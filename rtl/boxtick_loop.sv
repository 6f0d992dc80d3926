// ----------------------------------------------------------------------------
// boxtick_loop.sv  loop datapath on the divider's ld strobe
// ----------------------------------------------------------------------------
module boxtick_loop #(
  parameter int unsigned Nint               = 15,
  parameter int unsigned Nfrac              = 59000,
  parameter logic [5:0]  BandPreset         = 6'd32,
  parameter logic [14:0] FinePreset         = 15'd16384,
  parameter logic [7:0]  TrimRPreset        = 8'h90,
  parameter logic [7:0]  TrimFPreset        = 8'h90,
  parameter int unsigned KpStart            = 160,
  parameter int unsigned GearWindow         = 32,
  parameter int unsigned GearMaxWindows     = 2,
  parameter int unsigned HoldCycles         = 8,
  parameter int unsigned LmsThreshold       = 1024,
  parameter int unsigned TrimEndUpdates     = 256,
  parameter bit          TrimIncreasesDelay = 1'b1
) (
  input  logic        clk_ld_i,
  input  logic        rst_ni,
  input  logic        early_i,
  output logic [5:0]  band_o,
  output logic [9:0]  fine_o,
  output logic [2:0]  mod_o,
  output logic [2:0]  nr_o,
  output logic [4:0]  nf_o,
  output logic [7:0]  trim_r_o,
  output logic [7:0]  trim_f_o,
  output logic [1:0]  gear_o,
  output logic [11:0] kp_o,
  output logic        cal_fail_o
);

  localparam logic [1:0] GearHold  = 2'd0;
  localparam logic [1:0] GearTrack = 2'd3;

  if (Nint < 12 || Nint > 18 || Nfrac > 65535 || (Nint == 18 && Nfrac != 0)) begin : gen_channel_check
    $error("channel outside 12.0 to 18.0");
  end

  logic        decision_q;
  logic [15:0] residue;
  logic [4:0]  q_used;
  logic [2:0]  r_used;
  logic [14:0] word;
  logic [11:0] kp;
  logic [1:0]  gear;
  logic        spread_f, spread_r, fail_f, fail_r, calibrate;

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
  frac_modulator u_modulator (
    .clk_i     (clk_ld_i),
    .rst_ni    (rst_ni),
    .nint_i    (5'(Nint)),
    .nfrac_i   (16'(Nfrac)),
    .mod_o     (mod_o),
    .residue_o (residue)
  );

  line_select u_select (
    .clk_i     (clk_ld_i),
    .rst_ni    (rst_ni),
    .residue_i (residue),
    .nf_o      (nf_o),
    .nr_o      (nr_o),
    .q_o       (q_used),
    .r_o       (r_used)
  );

  // ---------------------------------------------------------------- PI filter and DAC
  gain_regulator #(
    .KpStart (KpStart)
  ) u_gain (
    .clk_i    (clk_ld_i),
    .rst_ni   (rst_ni),
    .enable_i (gear == GearTrack),
    .early_i  (decision_q),
    .kp_o     (kp)
  );

  loop_filter #(
    .FinePreset     (FinePreset),
    .GearWindow     (GearWindow),
    .GearMaxWindows (GearMaxWindows),
    .HoldCycles     (HoldCycles)
  ) u_filter (
    .clk_i   (clk_ld_i),
    .rst_ni  (rst_ni),
    .early_i (decision_q),
    .kp_i    (kp),
    .word_o  (word),
    .gear_o  (gear)
  );

  fine_dither #(
    .FinePreset (FinePreset)
  ) u_dither (
    .clk_i  (clk_ld_i),
    .rst_ni (rst_ni),
    .word_i (word),
    .code_o (fine_o)
  );

  // ---------------------------------------------------------------- line calibration
  // A line that runs out of trim stops both, so that neither chases the other's error.
  assign calibrate = (gear != GearHold) & ~(fail_f | fail_r);

  // A longer tau_f delays the feedback edge most on large q, so late decisions there shorten it.
  // The r regressor weighs tau_f - tau_r, so late decisions on large r lengthen tau_r.
  sign_lms #(
    .CodeWidth   (5),
    .RaiseOnLate (!TrimIncreasesDelay),
    .TrimPreset  (TrimFPreset),
    .Threshold   (LmsThreshold),
    .EndUpdates  (TrimEndUpdates),
    .MeanPreset  (1920)
  ) u_lms_f (
    .clk_i    (clk_ld_i),
    .rst_ni   (rst_ni),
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
    .TrimPreset  (TrimRPreset),
    .Threshold   (LmsThreshold),
    .EndUpdates  (TrimEndUpdates),
    .MeanPreset  (896)
  ) u_lms_r (
    .clk_i    (clk_ld_i),
    .rst_ni   (rst_ni),
    .enable_i (calibrate),
    .early_i  (decision_q),
    .code_i   (r_used),
    .trim_o   (trim_r_o),
    .spread_o (spread_r),
    .fail_o   (fail_r)
  );

  // ---------------------------------------------------------------- outputs
  assign band_o     = BandPreset;
  assign gear_o     = gear;
  assign kp_o       = kp;
  assign cal_fail_o = fail_f | fail_r;

endmodule
