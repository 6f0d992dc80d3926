`timescale 1ps/1ps
// ----------------------------------------------------------------------------
// tb_wrap_counter.sv  coherent DCO count against a late wrap clock
// ----------------------------------------------------------------------------
module tb_wrap_counter;

  localparam int Samples = 20000;

  int          dco_half = 617, ref_period = 20013, pre_delay = 1000;
  logic        dco = 1'b0, clk_ref = 1'b0, clk_pre = 1'b0, rst_n;
  logic [7:0]  ph = '0;
  logic [19:0] count, single, last_count, last_single;
  int          low, high, bad, bad_single, steps, sample;

  wrap_counter u_counter (
    .clk_pre_i  (clk_pre),
    .rst_pre_ni (rst_n),
    .clk_ref_i  (clk_ref),
    .rst_ref_ni (rst_n),
    .ph_i       (ph),
    .count_o    (count)
  );

  // The wrap count moves pre_delay after ph[7] rises, as the prescaler's output and the counter's
  // clock-to-q would make it.
  always #(dco_half) dco = ~dco;
  always @(posedge dco) ph <= {ph[6:0], ~ph[7]};
  always @(ph[7]) clk_pre <= #(pre_delay) ph[7];

  // What the count would read with the wrap count alone, one register late like count_o.
  always @(posedge clk_ref) begin
    single <= {u_counter.wraps, u_counter.phase};
  end

  initial begin
    void'($value$plusargs("dco_half=%d", dco_half));
    void'($value$plusargs("ref_period=%d", ref_period));
    void'($value$plusargs("pre_delay=%d", pre_delay));
    low  = (ref_period / (2 * dco_half)) - 1;
    high = (ref_period + 2 * dco_half - 1) / (2 * dco_half) + 1;
    bad = 0;
    bad_single = 0;
    steps = 0;

    #1 rst_n = 1'b0;
    #5000 rst_n = 1'b1;
    repeat (8) begin
      #(ref_period / 2) clk_ref = 1'b1;
      #(ref_period - ref_period / 2) clk_ref = 1'b0;
    end
    last_count  = count;
    last_single = single;
    for (sample = 0; sample < Samples; sample++) begin
      #(ref_period / 2) clk_ref = 1'b1;
      #(ref_period - ref_period / 2) clk_ref = 1'b0;
      if (20'(count - last_count) < 20'(low) || 20'(count - last_count) > 20'(high)) bad++;
      if (20'(single - last_single) < 20'(low) || 20'(single - last_single) > 20'(high)) bad_single++;
      steps += 20'(count - last_count);
      last_count  = count;
      last_single = single;
    end
    $display("samples = %0d", Samples);
    $display("bad_steps = %0d", bad);
    $display("bad_steps_single_copy = %0d", bad_single);
    $display("mean_step = %.4f", steps / real'(Samples));
    $display("expected_step = %.4f", ref_period / (2.0 * dco_half));
    $finish;
  end

endmodule
