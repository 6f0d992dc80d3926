`timescale 1fs/1fs
// ----------------------------------------------------------------------------
// tb_loop_behavioural.sv  loop logic closed around behavioural analog blocks
// ----------------------------------------------------------------------------
module tb_loop_behavioural;

  // ---------------------------------------------------------------- channel and logic
  parameter int  Nint           = 15;
  parameter int  Nfrac          = 59000;
  parameter int  GearWindow     = 32;
  parameter int  HoldCycles     = 4;
  parameter int  LmsThreshold   = 1024;
  parameter int  TrimEndUpdates = 256;

  // ---------------------------------------------------------------- behavioural blocks
  parameter real RefHz         = 50.0e6;
  parameter real DcoCentreHz   = 800.0e6;
  parameter real TrimFineFs    = 500.0;
  parameter real TrimCoarseFs  = 6000.0;

  localparam real NTotal     = Nint + Nfrac / 65536.0;
  localparam real LockHz     = NTotal * RefHz;
  localparam real RefFs      = 1.0e15 / RefHz;
  localparam real LockFs     = 1.0e15 / LockHz;
  localparam int  MaxCycles  = 1 << 16;

  // ---------------------------------------------------------------- run options
  int  cycles;
  int  track_cycles;
  int  window;
  int  seed;
  real ppm_per_code;
  real offset_ps;
  real wander_ps;
  real tau_f_error;
  real tau_r_error;
  bit  lines_off;
  bit  trace;
  int  cycle = 0;

  // The run ends track_cycles after TRACK, or at cycles when that comes first.
  // wander_ps is the rms random walk of the DCO phase over one reference cycle.
  initial begin
    if (!$value$plusargs("cycles=%d", cycles))             cycles       = 100;
    if (!$value$plusargs("track_cycles=%d", track_cycles)) track_cycles = 0;
    if (!$value$plusargs("ppm_per_code=%f", ppm_per_code)) $fatal(1, "no +ppm_per_code");
    if (!$value$plusargs("window=%d", window))             window       = 32;
    if (!$value$plusargs("seed=%d", seed))               seed        = 1;
    if (!$value$plusargs("offset_ps=%f", offset_ps))     offset_ps   = 40.0;
    if (!$value$plusargs("wander_ps=%f", wander_ps))     wander_ps   = 2.2;
    if (!$value$plusargs("tau_f_error=%f", tau_f_error)) tau_f_error = 0.0;
    if (!$value$plusargs("tau_r_error=%f", tau_r_error)) tau_r_error = 0.0;
    lines_off = $test$plusargs("lines_off");
    trace     = $test$plusargs("trace");

    // The divider stops if the logic ever drives an unknown modulus, so bound the run.
    #((cycles + 1000) * RefFs);
    $fatal(1, "run stopped after %0d clk_ld cycles", cycle);
  end

  // ---------------------------------------------------------------- presets
  // word for lock at the centre gain, and K_P of 30 ppm in 1/16 of a fine-word LSB
  int          fine_preset;
  logic [11:0] kp;

  initial begin
    fine_preset = $rtoi(((LockHz / DcoCentreHz - 1.0) / (ppm_per_code * 1.0e-6) + 512.0) * 32.0 + 0.5);
    kp          = 12'($rtoi(30.0 / (ppm_per_code / 32.0) * 16.0 + 0.5));
  end

  // ---------------------------------------------------------------- logic under test
  logic        clk_ld = 1'b0;
  logic        rst_n;
  logic        early  = 1'b0;
  logic        run;
  logic [9:0]  fine;
  logic [2:0]  mod;
  logic [2:0]  nr;
  logic [4:0]  nf;
  logic [7:0]  trim_r;
  logic [7:0]  trim_f;
  logic [1:0]  gear;
  logic        cal_fail;

  loop_preset #(
    .HoldCycles     (HoldCycles),
    .GearWindow     (GearWindow),
    .LmsThreshold   (LmsThreshold),
    .TrimEndUpdates (TrimEndUpdates)
  ) u_preset (
    .ld_i       (clk_ld),
    .rst_ni     (rst_n),
    .early_i    (early),
    .nint_i     (5'(Nint)),
    .nfrac_i    (16'(Nfrac)),
    .word_i     (15'(fine_preset)),
    .gear_i     (2'd1),
    .kp_i       (kp),
    .trim_r_i   (8'h90),
    .trim_f_i   (8'h90),
    .fine_o     (fine),
    .mod_o      (mod),
    .nr_o       (nr),
    .nf_o       (nf),
    .trim_r_o   (trim_r),
    .trim_f_o   (trim_f),
    .word_o     (),
    .gear_o     (gear),
    .cal_fail_o (cal_fail),
    .run_o      (run),
    .started_o  ()
  );

  // ---------------------------------------------------------------- noise source
  function automatic real uniform();
    logic [31:0] bits;
    bits = $random(seed);
    return (bits + 0.5) / 4294967296.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // ---------------------------------------------------------------- lines
  // A larger trim code gives a longer unit delay.
  function automatic real unit_delay(real nominal, real error, logic [7:0] trim);
    return nominal * (1.0 + error) + (real'(trim[4:0]) - 16.0) * TrimFineFs
           + (real'(trim[7:5]) - 4.0) * TrimCoarseFs;
  endfunction

  function automatic real tau_f();
    return unit_delay(LockFs / 16.0, tau_f_error, trim_f);
  endfunction

  function automatic real tau_r();
    return unit_delay(7.0 * LockFs / 128.0, tau_r_error, trim_r);
  endfunction

  // ---------------------------------------------------------------- DCO
  logic   dco = 1'b0;
  real    t_dco = 0.0;
  longint dco_edges = 0;

  initial begin : dco_model
    real period;
    #1;
    forever begin
      period = 1.0e15 / (DcoCentreHz * (1.0 + ppm_per_code * 1.0e-6 * (real'(fine) - 512.0)));
      t_dco  = t_dco + period + wander_ps * 1000.0 / $sqrt(NTotal) * gauss();
      #(t_dco - $realtime) dco = 1'b1;
      dco_edges++;
      #(period / 2.0) dco = 1'b0;
    end
  end

  // ---------------------------------------------------------------- divider
  // The modulus is latched at its own div edge, and ld follows four DCO periods later.
  logic div = 1'b0;
  logic fb_d = 1'b0;
  int   remaining = 1;
  int   after_div = 100;
  real  t_div;
  real  line_f;

  always @(posedge dco) begin
    remaining--;
    after_div++;
    if (remaining == 0) begin
      remaining = 12 + mod;
      after_div = 0;
      div       = 1'b1;
      t_div     = $realtime;
      line_f    = lines_off ? 0.0 : nf * tau_f();
      fb_d <= #(line_f) 1'b1;
      fb_d <= #(line_f + 10.0e6) 1'b0;
    end
    if (after_div == 4) clk_ld = 1'b1;
    if (after_div == 6) div    = 1'b0;
    if (after_div == 8) clk_ld = 1'b0;
  end

  // ---------------------------------------------------------------- reference
  // The reference starts on the third divider edge after reset, placed offset_ps from lock.
  logic ref_clk = 1'b0;
  logic ref_d   = 1'b0;
  real  t_ref;
  real  line_r;
  bit   ref_running = 1'b0;

  initial begin : reference_source
    real anchor;
    rst_n = 1'b0;
    #20.0e6 rst_n = 1'b1;
    repeat (3) @(posedge div);
    anchor = t_div + line_f - (lines_off ? 0.0 : nr * tau_r());
    t_ref  = anchor + RefFs - offset_ps * 1000.0;
    ref_running = 1'b1;
    forever begin
      #(t_ref - $realtime) ref_clk = 1'b1;
      line_r = lines_off ? 0.0 : nr * tau_r();
      ref_d <= #(line_r) 1'b1;
      ref_d <= #(line_r + 10.0e6) 1'b0;
      #(RefFs / 2.0) ref_clk = 1'b0;
      t_ref = t_ref + RefFs;
    end
  end

  // ---------------------------------------------------------------- detector
  real t_fb_d  = 0.0;
  real t_ref_d = 0.0;

  always @(posedge fb_d) t_fb_d = $realtime;

  always @(posedge ref_d) begin
    t_ref_d = $realtime;
    early   = fb_d;
  end

  // ---------------------------------------------------------------- records
  real         dt_ps [MaxCycles];
  int          first_cycle = -1;
  int          gear_start [4] = '{-1, -1, -1, -1};
  longint      edges_at [MaxCycles];
  real         time_at [MaxCycles];
  real         shift_step_max_kp = 0.0;
  int          shifts = 0;
  real         track_error_kp = 0.0;
  int          trim_cycle = 0;
  int          cal_fail_cycle = -1;
  logic [7:0]  trim_f_start, trim_r_start;
  logic [15:0] trims_last;

  // fine-word step at each shift, against the word the old gear would have given, found from the
  // integral one ld later, which holds the loaded mean alone
  real  shift_kept = 0.0, shift_offset = 0.0, shift_kp = 1.0;
  logic shift_seen = 1'b0;

  always @(negedge clk_ld) begin
    if (rst_n && shift_seen) begin : shift_step
      real step;
      step = ((u_preset.u_loop.u_filter.integ_q / 2048.0 + shift_offset) - shift_kept) / shift_kp;
      step = (step < 0.0) ? -step : step;
      if (step > shift_step_max_kp) shift_step_max_kp = step;
    end
    shift_seen = 1'b0;
    if (rst_n && u_preset.u_loop.u_filter.apply) begin : shift_start
      real k_p, p_old, p_new, sign;
      k_p          = u_preset.u_loop.u_filter.kp_i / 16.0;
      sign         = u_preset.u_loop.u_filter.early_i ? -1.0 : 1.0;
      p_old        = (u_preset.u_loop.u_filter.gear_q == 2'd1) ? 16.0 * k_p : 4.0 * k_p;
      p_new        = (u_preset.u_loop.u_filter.gear_q == 2'd1) ? 4.0 * k_p : k_p;
      shift_kept   = u_preset.u_loop.u_filter.integ_q / 2048.0 + sign * p_old;
      shift_offset = sign * p_new;
      shift_kp     = k_p;
      shift_seen   = 1'b1;
      shifts++;
    end
  end

  always @(posedge clk_ld) begin
    if (rst_n) begin
      if (cycle == 0) begin
        trim_f_start = trim_f;
        trim_r_start = trim_r;
        trims_last   = {trim_f, trim_r};
      end
      if ({trim_f, trim_r} != trims_last) trim_cycle = cycle;
      if (cal_fail && cal_fail_cycle < 0) cal_fail_cycle = cycle;
      trims_last = {trim_f, trim_r};
      if (gear_start[gear] < 0) begin
        gear_start[gear] = cycle;
        if (gear == 2'd3) begin
          track_error_kp = (u_preset.u_loop.u_filter.integ_q / 2048.0 - fine_preset) / (kp / 16.0);
        end
      end
      if (ref_running && t_ref_d > 0.0) begin
        if (first_cycle < 0) first_cycle = cycle;
        dt_ps[cycle] = (t_fb_d - t_ref_d) / 1000.0;
      end
      if (trace) begin
        $display("trace %0d gear %0d early %0d integ %0.2f word %0d fine %0d dt_ps %0.2f",
                 cycle, gear, early, u_preset.u_loop.u_filter.integ_q / 2048.0, u_preset.u_loop.u_filter.word_o,
                 fine, dt_ps[cycle]);
      end
      edges_at[cycle] = dco_edges;
      time_at[cycle]  = t_dco;
      if (cycle == cycles - 1 || (track_cycles > 0 && gear_start[3] >= 0
                                  && cycle == gear_start[3] + track_cycles - 1)) begin
        report(cycle + 1);
      end
      cycle++;
    end
  end

  // ---------------------------------------------------------------- figures
  function automatic real residual_f();
    return tau_f() - LockFs / 16.0;
  endfunction

  function automatic real residual_r();
    return tau_r() - 7.0 * LockFs / 128.0;
  endfunction

  task automatic report(int last);
    real sum, sum_sq, peak, rms, mean, hz, excursion, window_sq, track_rms_max;
    int  settle, changes, excursion_cycle;
    sum    = 0.0;
    sum_sq = 0.0;
    peak   = 0.0;
    for (int k = last - window; k < last; k++) begin
      sum    += dt_ps[k];
      sum_sq += dt_ps[k] * dt_ps[k];
      if (dt_ps[k] > peak)  peak = dt_ps[k];
      if (-dt_ps[k] > peak) peak = -dt_ps[k];
    end
    changes = 0;
    for (int k = last - window + 1; k < last; k++) begin
      if ((dt_ps[k] > 0.0) != (dt_ps[k - 1] > 0.0)) changes++;
    end
    mean = sum / window;
    rms  = $sqrt(sum_sq / window);
    hz   = (edges_at[last - 1] - edges_at[last - window]) / ((time_at[last - 1] - time_at[last - window]) * 1.0e-15);

    // first cycle after which every time difference stays within 30 ps
    settle = first_cycle;
    for (int k = first_cycle; k < last; k++) begin
      if (dt_ps[k] > 30.0 || dt_ps[k] < -30.0) settle = k + 1;
    end

    // largest time difference from TRACK on
    excursion       = -1.0;
    excursion_cycle = -1;
    if (gear_start[3] >= 0) begin
      for (int k = gear_start[3]; k < last; k++) begin
        if (dt_ps[k] > excursion)  begin excursion = dt_ps[k];  excursion_cycle = k; end
        if (-dt_ps[k] > excursion) begin excursion = -dt_ps[k]; excursion_cycle = k; end
      end
    end

    // largest rms over any window of the run's length that starts a window after TRACK
    track_rms_max = -1.0;
    if (gear_start[3] >= 0) begin
      window_sq = 0.0;
      for (int k = gear_start[3] + window; k < last; k++) begin
        window_sq += dt_ps[k] * dt_ps[k];
        if (k >= gear_start[3] + 2 * window) window_sq -= dt_ps[k - window] * dt_ps[k - window];
        if (k >= gear_start[3] + 2 * window - 1 && $sqrt(window_sq / window) > track_rms_max) begin
          track_rms_max = $sqrt(window_sq / window);
        end
      end
    end

    $display("cycles_run = %0d", last);
    $display("track_cycles_run = %0d", (gear_start[3] >= 0) ? last - gear_start[3] : 0);
    $display("excursion_ps = %0.3f", excursion);
    $display("excursion_cycle = %0d", excursion_cycle);
    $display("track_rms_max_ps = %0.3f", track_rms_max);
    $display("fine_preset = %0d", fine_preset);
    $display("kp = %0d", kp);
    $display("first_decision_cycle = %0d", first_cycle);
    $display("acq_cycle = %0d", gear_start[1]);
    $display("mid_cycle = %0d", gear_start[2]);
    $display("track_cycle = %0d", gear_start[3]);
    $display("shifts = %0d", shifts);
    $display("track_error_kp = %0.3f", track_error_kp);
    $display("shift_step_max_kp = %0.3f", shift_step_max_kp);
    $display("settle_cycle = %0d", settle);
    $display("rms_ps = %0.3f", rms);
    $display("mean_ps = %0.3f", mean);
    $display("peak_ps = %0.3f", peak);
    $display("freq_error_ppm = %0.3f", (hz / LockHz - 1.0) * 1.0e6);
    $display("sign_change_pct = %0.2f", 100.0 * changes / (window - 1));
    $display("trim_cycle = %0d", trim_cycle);
    $display("trim_f_start = %0d", trim_f_start);
    $display("trim_f_end = %0d", trim_f);
    $display("trim_r_start = %0d", trim_r_start);
    $display("trim_r_end = %0d", trim_r);
    $display("tau_f_residual_end_ps = %0.3f", residual_f() / 1000.0);
    $display("tau_r_residual_end_ps = %0.3f", residual_r() / 1000.0);
    $display("cal_fail = %0d", cal_fail);
    $display("cal_fail_cycle = %0d", cal_fail_cycle);
    $finish;
  endtask

endmodule
