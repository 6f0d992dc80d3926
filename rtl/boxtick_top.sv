// ----------------------------------------------------------------------------
// boxtick_top.sv  Boxtick PLL logic, three clock domains
// ----------------------------------------------------------------------------
module boxtick_top #(
  parameter int unsigned GearWindow         = 32,
  parameter int unsigned LmsThreshold       = 1024,
  parameter int unsigned TrimEndUpdates     = 256,
  parameter bit          TrimIncreasesDelay = 1'b1
) (
  input  logic        clk_ref_i,
  input  logic        clk_ld_i,
  input  logic        clk_pre_i,
  input  logic        rst_ni,
  input  logic [7:0]  ph_i,
  input  logic        early_i,

  // APB
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,

  // analog controls
  output logic [5:0]  band_o,
  output logic [9:0]  fine_o,
  output logic [2:0]  mod_o,
  output logic [2:0]  nr_o,
  output logic [4:0]  nf_o,
  output logic [7:0]  trim_r_o,
  output logic [7:0]  trim_f_o,
  output logic        bias_en_o,
  output logic        mmd_rst_o,
  output logic        pre_rst_o,
  output logic        dco_fast_o,

  // flags
  output logic        lock_o,
  output logic        lol_o,
  output logic        monitor_alarm_o
);

  localparam int unsigned CountWidth = 20;
  localparam int unsigned EarlyWidth = 16;

  // ---------------------------------------------------------------- resets
  logic rst_ref_n, rst_ld_n, rst_pre_n;

  reset_sync u_reset_ref (.clk_i(clk_ref_i), .rst_ni(rst_ni), .rst_no(rst_ref_n));
  reset_sync u_reset_ld  (.clk_i(clk_ld_i),  .rst_ni(rst_ni), .rst_no(rst_ld_n));
  reset_sync u_reset_pre (.clk_i(clk_pre_i), .rst_ni(rst_ni), .rst_no(rst_pre_n));

  // ---------------------------------------------------------------- clk_ref signals
  logic                  enable, cal_enable, restart, apply, status_read;
  logic [4:0]            nint;
  logic [15:0]           nfrac;
  logic [20:0]           n_total;
  logic [1:0]            gear_entry;
  logic [7:0]            beta, trim_r_preset, trim_f_preset;
  logic [11:0]           threshold, kp;
  logic [15:0]           gain;
  logic [2:0]            state;
  logic                  band_start, band_done, fll_start, fll_done, run;
  logic                  band_busy, fll_busy, clk_band, clk_fll;
  logic [CountWidth-1:0] band_count, fll_count;
  logic [5:0]            band;
  logic [14:0]           fll_word;
  logic [CountWidth-1:0] dco_count;
  logic [EarlyWidth-1:0] early_gray_ref;
  logic [15:0]           monitor_count;
  logic [10:0]           monitor_density;
  logic                  monitor_valid, monitor_over, monitor_window;
  logic                  ready_ref, run_toggle_ref, track_ref, cal_fail_ref, ref_lost_ref;
  logic                  lock, lol;
  logic [14:0]           word_ref;
  logic [7:0]            trim_r_ref, trim_f_ref;
  logic [11:0]           kp_ref;

  // ---------------------------------------------------------------- clk_ld signals
  logic                  run_ld, ref_lost_ld, cal_enable_ld, loop_run;
  logic [4:0]            nint_ld;
  logic [15:0]           nfrac_ld;
  logic [14:0]           word_ld, loop_word;
  logic [1:0]            gear_ld, loop_gear;
  logic [11:0]           kp_ld;
  logic [7:0]            trim_r_ld, trim_f_ld;
  logic                  cal_fail, decision, ready, run_toggle;
  logic [11:0]           kp_loop;
  logic [EarlyWidth-1:0] early_gray;

  // ---------------------------------------------------------------- clk_pre signals
  logic ref_lost;

  assign n_total = {nint, nfrac};

  // ---------------------------------------------------------------- registers
  registers u_registers (
    .clk_i             (clk_ref_i),
    .rst_ni            (rst_ref_n),
    .psel_i            (psel_i),
    .penable_i         (penable_i),
    .pwrite_i          (pwrite_i),
    .paddr_i           (paddr_i),
    .pwdata_i          (pwdata_i),
    .prdata_o          (prdata_o),
    .pready_o          (pready_o),
    .pslverr_o         (pslverr_o),
    .apply_i           (apply),
    .enable_o          (enable),
    .cal_enable_o      (cal_enable),
    .restart_o         (restart),
    .nint_o            (nint),
    .nfrac_o           (nfrac),
    .gear_o            (gear_entry),
    .beta_o            (beta),
    .threshold_o       (threshold),
    .trim_r_o          (trim_r_preset),
    .trim_f_o          (trim_f_preset),
    .status_read_o     (status_read),
    .lock_i            (lock_o),
    .lol_i             (lol_o),
    .ref_lost_i        (ref_lost_ref),
    .cal_fail_i        (cal_fail_ref),
    .monitor_over_i    (monitor_over),
    .monitor_valid_i   (monitor_valid),
    .state_i           (state),
    .monitor_count_i   (monitor_count),
    .monitor_density_i (monitor_density),
    .band_i            (band),
    .word_i            (word_ref),
    .trim_r_i          (trim_r_ref),
    .trim_f_i          (trim_f_ref),
    .kp_i              (kp_ref),
    .gain_i            (gain)
  );

  // ---------------------------------------------------------------- sequence
  sequencer u_sequencer (
    .clk_i        (clk_ref_i),
    .rst_ni       (rst_ref_n),
    .enable_i     (enable),
    .restart_i    (restart),
    .ref_lost_i   (ref_lost_ref),
    .band_done_i  (band_done),
    .fll_done_i   (fll_done),
    .track_i      (track_ref),
    .state_o      (state),
    .bias_en_o    (bias_en_o),
    .dco_fast_o   (dco_fast_o),
    .mmd_rst_o    (mmd_rst_o),
    .pre_rst_o    (pre_rst_o),
    .band_start_o (band_start),
    .fll_start_o  (fll_start),
    .run_o        (run),
    .apply_o      (apply)
  );

  // ---------------------------------------------------------------- counting
  wrap_counter u_wraps (
    .clk_pre_i  (clk_pre_i),
    .rst_pre_ni (rst_pre_n),
    .clk_ref_i  (clk_ref_i),
    .rst_ref_ni (rst_ref_n),
    .ph_i       (ph_i),
    .count_o    (dco_count)
  );

  // The band search and the FLL idle through lock, so their clocks stop unless a start, a clear
  // or their own work is pending.
  clock_gate u_gate_band (
    .clk_i (clk_ref_i), .enable_i (band_busy || band_start || apply), .clk_o (clk_band));

  clock_gate u_gate_fll (
    .clk_i (clk_ref_i), .enable_i (fll_busy || fll_start || apply), .clk_o (clk_fll));

  // Idle, both read a zero count, so that their subtractors stand still in lock.
  assign band_count = band_busy ? dco_count : '0;
  assign fll_count  = fll_busy  ? dco_count : '0;

  band_search u_band (
    .clk_i     (clk_band),
    .rst_ni    (rst_ref_n),
    .clear_i   (apply),
    .start_i   (band_start),
    .count_i   (band_count),
    .n_total_i (n_total),
    .band_o    (band),
    .done_o    (band_done),
    .busy_o    (band_busy)
  );

  fll u_fll (
    .clk_i     (clk_fll),
    .rst_ni    (rst_ref_n),
    .clear_i   (apply),
    .start_i   (fll_start),
    .count_i   (fll_count),
    .n_total_i (n_total),
    .beta_i    (beta),
    .word_o    (fll_word),
    .kp_o      (kp),
    .gain_o    (gain),
    .done_o    (fll_done),
    .busy_o    (fll_busy)
  );

  monitor_counter u_monitor (
    .clk_i        (clk_ref_i),
    .rst_ni       (rst_ref_n),
    .clear_i      (!run),
    .count_i      (dco_count),
    .early_gray_i (early_gray_ref),
    .n_total_i    (n_total),
    .threshold_i  (threshold),
    .count_o      (monitor_count),
    .density_o    (monitor_density),
    .valid_o      (monitor_valid),
    .over_o       (monitor_over),
    .window_o     (monitor_window)
  );

  // ---------------------------------------------------------------- reference watchdog
  ref_watchdog u_watchdog (
    .clk_ref_i  (clk_ref_i),
    .rst_ref_ni (rst_ref_n),
    .clk_pre_i  (clk_pre_i),
    .rst_pre_ni (rst_pre_n),
    .ref_lost_o (ref_lost)
  );

  // ---------------------------------------------------------------- into clk_ld
  // Mode and presets change only while run is low, and run rises after them.
  sync_2ff #(.Width(1)) u_sync_run_ld (
    .clk_i (clk_ld_i), .rst_ni (rst_ld_n), .d_i (run), .q_o (run_ld));

  sync_2ff #(.Width(1)) u_sync_lost_ld (
    .clk_i (clk_ld_i), .rst_ni (rst_ld_n), .d_i (ref_lost), .q_o (ref_lost_ld));

  sync_2ff #(.Width(1), .ResetValue(1'b1)) u_sync_cal_ld (
    .clk_i (clk_ld_i), .rst_ni (rst_ld_n), .d_i (cal_enable), .q_o (cal_enable_ld));

  sync_2ff #(.Width(5 + 16), .ResetValue({5'd16, 16'd0})) u_sync_channel_ld (
    .clk_i (clk_ld_i), .rst_ni (rst_ld_n), .d_i ({nint, nfrac}), .q_o ({nint_ld, nfrac_ld}));

  sync_2ff #(.Width(15 + 2 + 12), .ResetValue({15'd16384, 2'd1, 12'd0})) u_sync_presets_ld (
    .clk_i  (clk_ld_i),
    .rst_ni (rst_ld_n),
    .d_i    ({fll_word, gear_entry, kp}),
    .q_o    ({word_ld, gear_ld, kp_ld})
  );

  sync_2ff #(.Width(16), .ResetValue(16'h9090)) u_sync_trims_ld (
    .clk_i (clk_ld_i), .rst_ni (rst_ld_n), .d_i ({trim_r_preset, trim_f_preset}),
    .q_o   ({trim_r_ld, trim_f_ld}));

  // A lost reference holds the loop at the FLL's word, because the detector no longer decides.
  assign loop_run = run_ld && !ref_lost_ld;

  // ---------------------------------------------------------------- loop datapath
  boxtick_loop #(
    .GearWindow         (GearWindow),
    .LmsThreshold       (LmsThreshold),
    .TrimEndUpdates     (TrimEndUpdates),
    .TrimIncreasesDelay (TrimIncreasesDelay),
    .RegulateKp         (1'b1)
  ) u_loop (
    .clk_ld_i     (clk_ld_i),
    .rst_ni       (rst_ld_n),
    .early_i      (early_i),
    .nint_i       (nint_ld),
    .nfrac_i      (nfrac_ld),
    .run_i        (loop_run),
    .align_ni     (!mmd_rst_o),
    .word_i       (word_ld),
    .gear_i       (gear_ld),
    .kp_i         (kp_ld),
    .trim_r_i     (trim_r_ld),
    .trim_f_i     (trim_f_ld),
    .cal_enable_i (cal_enable_ld),
    .fine_o       (fine_o),
    .mod_o        (mod_o),
    .nr_o         (nr_o),
    .nf_o         (nf_o),
    .trim_r_o     (trim_r_o),
    .trim_f_o     (trim_f_o),
    .word_o       (loop_word),
    .gear_o       (loop_gear),
    .cal_fail_o   (cal_fail),
    .decision_o   (decision),
    .kp_o         (kp_loop)
  );

  decision_stats #(.EarlyWidth(EarlyWidth)) u_stats (
    .clk_i        (clk_ld_i),
    .rst_ni       (rst_ld_n),
    .run_i        (loop_run),
    .track_i      (loop_gear == 2'd3),
    .decision_i   (decision),
    .ready_o      (ready),
    .run_toggle_o (run_toggle),
    .early_gray_o (early_gray)
  );

  // ---------------------------------------------------------------- into clk_ref
  sync_2ff #(.Width(EarlyWidth)) u_sync_early_ref (
    .clk_i (clk_ref_i), .rst_ni (rst_ref_n), .d_i (early_gray), .q_o (early_gray_ref));

  // gear 3 and the ready flag each cross as one bit
  sync_2ff #(.Width(4)) u_sync_flags_ref (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_n),
    .d_i    ({ready, run_toggle, loop_gear == 2'd3 && loop_run, cal_fail}),
    .q_o    ({ready_ref, run_toggle_ref, track_ref, cal_fail_ref})
  );

  sync_2ff #(.Width(1)) u_sync_lost_ref (
    .clk_i (clk_ref_i), .rst_ni (rst_ref_n), .d_i (ref_lost), .q_o (ref_lost_ref));

  bus_snapshot #(.Width(15 + 16 + 12)) u_snapshot (
    .clk_src_i  (clk_ld_i),
    .rst_src_ni (rst_ld_n),
    .data_i     ({loop_word, trim_r_o, trim_f_o, kp_loop}),
    .clk_dst_i  (clk_ref_i),
    .rst_dst_ni (rst_ref_n),
    .data_o     ({word_ref, trim_r_ref, trim_f_ref, kp_ref})
  );

  // ---------------------------------------------------------------- lock
  lock_detector u_lock (
    .clk_i            (clk_ref_i),
    .rst_ni           (rst_ref_n),
    .running_i        (run),
    .ready_i          (ready_ref),
    .run_toggle_i     (run_toggle_ref),
    .monitor_valid_i  (monitor_valid),
    .monitor_over_i   (monitor_over),
    .monitor_window_i (monitor_window),
    .ref_lost_i       (ref_lost_ref),
    .clear_i          (status_read),
    .lock_o           (lock),
    .lol_o            (lol)
  );

  // ---------------------------------------------------------------- outputs
  // A lost reference freezes clk_ref, so the flags are forced from the clk_pre side.
  assign band_o          = band;
  assign lock_o          = lock && !ref_lost;
  assign lol_o           = lol || ref_lost;
  assign monitor_alarm_o = monitor_valid && monitor_over;

endmodule
