`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// tb_fll.sv  band search and FLL against a behavioural DCO
// ----------------------------------------------------------------------------
module tb_fll;

  localparam real RefHz    = 50.0e6;
  localparam int  Latency  = 4;

  logic        clk = 1'b0, rst_n = 1'b0, band_start = 1'b0, fll_start = 1'b0;
  logic        band_done, fll_done;
  logic [19:0] count = '0;
  logic [20:0] n_total;
  logic [5:0]  band, band_used = 6'd32;
  logic [14:0] word;
  logic [11:0] kp;
  logic [15:0] gain;
  logic [14:0] word_pipe [Latency];
  real         gain_ppm, top_hz, band_ratio, phase = 0.0, hz;
  int          nint, nfrac, beta;

  band_search u_band (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .clear_i   (1'b0),
    .start_i   (band_start),
    .count_i   (count),
    .n_total_i (n_total),
    .band_o    (band),
    .done_o    (band_done)
  );

  fll u_fll (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .clear_i   (1'b0),
    .start_i   (fll_start),
    .count_i   (count),
    .n_total_i (n_total),
    .beta_i    (8'(beta)),
    .word_o    (word),
    .kp_o      (kp),
    .gain_o    (gain),
    .done_o    (fll_done)
  );

  // ---------------------------------------------------------------- behavioural DCO
  // Band 0 is fastest; each fine code multiplies the frequency by (1 + gain_ppm / 1e6).
  function automatic real dco_hz(int band_code, real fine);
    return top_hz / (band_ratio ** band_code) * ((1.0 + gain_ppm * 1.0e-6) ** (fine - 512.0));
  endfunction

  always #10 clk = ~clk;

  // The word reaches the DAC a few cycles late, as through the clk_ld crossing.
  always @(posedge clk) begin
    word_pipe[0] <= word;
    for (int stage = 1; stage < Latency; stage++) word_pipe[stage] <= word_pipe[stage-1];
    band_used <= band;
    hz = dco_hz(band_used, word_pipe[Latency-1] / 32.0);
    phase = phase + hz / RefHz;
    count <= 20'($rtoi(phase) % (1 << 20));
  end

  // ---------------------------------------------------------------- schedule, counts and words
  // Edges are numbered from the one that takes each block's start. A code edge is where the band or
  // word for a count is set, a sample edge where a count's first or last value is taken. The FLL's
  // counts and words are printed for the model's arithmetic to replay.
  int band_edge = 0, fll_edge = 0, band_now, fll_now;
  int band_codes = 0, band_samples = 0, band_ends = 0, fll_codes = 0, fll_samples = 0, fll_ends = 0;

  always @(posedge clk) begin
    band_now = band_start ? 0 : band_edge + 1;
    fll_now  = fll_start ? 0 : fll_edge + 1;
    band_edge <= band_now;
    fll_edge  <= fll_now;

    if (u_band.window_start) begin
      $display("band_code_edge_%0d = %0d", band_codes, band_now);
      band_codes++;
    end
    if (u_band.u_window.step_q == 2'd1 && u_band.u_window.timer_q == u_band.SettleCycles - 1) begin
      $display("band_sample_edge_%0d = %0d", band_samples, band_now);
      band_samples++;
    end
    if (u_band.window_done) begin
      $display("band_end_edge_%0d = %0d", band_ends, band_now);
      band_ends++;
    end
    if (u_band.done_d) $display("band_done_edge = %0d", band_now);

    if (u_fll.window_start) begin
      $display("fll_code_edge_%0d = %0d", fll_codes, fll_now);
      fll_codes++;
    end
    if (u_fll.u_window.step_q == 2'd1 && u_fll.u_window.timer_q == u_fll.SettleCycles - 1) begin
      $display("fll_sample_edge_%0d = %0d", fll_samples, fll_now);
      fll_samples++;
    end
    if (u_fll.window_done) begin
      $display("fll_end_edge_%0d = %0d", fll_ends, fll_now);
      $display("fll_count_%0d = %0d", fll_ends, u_fll.counted);
      fll_ends++;
    end
    if (u_fll.done_d) $display("fll_done_edge = %0d", fll_now);
  end

  // each word set for a count, read just after the edge that sets it
  always @(posedge clk) begin
    if (u_fll.window_start) begin
      #1 $display("fll_word_%0d = %0d", fll_codes - 1, word);
    end
  end

  initial begin
    if (!$value$plusargs("gain_ppm=%f", gain_ppm)) gain_ppm = 176.1;
    if (!$value$plusargs("nint=%d", nint))         nint     = 16;
    if (!$value$plusargs("nfrac=%d", nfrac))       nfrac    = 19661;
    if (!$value$plusargs("beta=%d", beta))         beta     = 30;
    if (!$value$plusargs("top_hz=%f", top_hz))     top_hz   = 1.1e9;
    band_ratio = 1.0143;
    n_total = {5'(nint), 16'(nfrac)};
    for (int stage = 0; stage < Latency; stage++) word_pipe[stage] = 15'd16384;

    #25 rst_n = 1'b1;
    @(negedge clk) band_start = 1'b1;
    @(negedge clk) band_start = 1'b0;
    wait (band_done);
    @(negedge clk) fll_start = 1'b1;
    @(negedge clk) fll_start = 1'b0;
    wait (fll_done);
    repeat (Latency + 2) @(posedge clk);

    $display("gain_256 = %0d", gain);
    $display("band = %0d", band);
    $display("band_hz = %.1f", dco_hz(band, 512.0));
    $display("next_band_hz = %.1f", dco_hz(band + 1, 512.0));
    $display("target_hz = %.1f", (nint + nfrac / 65536.0) * RefHz);
    $display("gain_read_ppm = %.3f", gain / 256.0 * 2.0e6 / (nint * 65536.0 + nfrac));
    $display("kp16 = %0d", kp);
    $display("word = %0d", word);
    $display("final_error_ppm = %.1f", (dco_hz(band, word / 32.0) / ((nint + nfrac / 65536.0) * RefHz) - 1.0) * 1.0e6);
    $finish;
  end

endmodule
