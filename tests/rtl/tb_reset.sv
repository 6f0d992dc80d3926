`timescale 1ps/1ps
// ----------------------------------------------------------------------------
// tb_reset.sv  unknown outputs of boxtick_top after reset
// ----------------------------------------------------------------------------
module tb_reset;

  localparam int RefHalf = 10000;
  localparam int LdHalf  = 9700;
  localparam int DcoHalf = 625;
  localparam int Checks  = 400;

  logic        clk_ref = 1'b0, clk_ld = 1'b0, clk_dco = 1'b0, rst_n, early = 1'b0;
  logic [7:0]  ph = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [5:0]  band;
  logic [9:0]  fine;
  logic [2:0]  mod, nr;
  logic [4:0]  nf;
  logic [7:0]  trim_r, trim_f;
  logic        bias_en, mmd_rst, pre_rst, dco_fast, lock, lol, alarm;

  boxtick_top u_top (
    .clk_ref_i       (clk_ref),
    .clk_ld_i        (clk_ld),
    .clk_pre_i       (ph[7]),
    .rst_ni          (rst_n),
    .ph_i            (ph),
    .early_i         (early),
    .psel_i          (1'b0),
    .penable_i       (1'b0),
    .pwrite_i        (1'b0),
    .paddr_i         (8'h18),
    .pwdata_i        (32'd0),
    .prdata_o        (prdata),
    .pready_o        (pready),
    .pslverr_o       (pslverr),
    .band_o          (band),
    .fine_o          (fine),
    .mod_o           (mod),
    .nr_o            (nr),
    .nf_o            (nf),
    .trim_r_o        (trim_r),
    .trim_f_o        (trim_f),
    .bias_en_o       (bias_en),
    .mmd_rst_o       (mmd_rst),
    .pre_rst_o       (pre_rst),
    .dco_fast_o      (dco_fast),
    .lock_o          (lock),
    .lol_o           (lol),
    .monitor_alarm_o (alarm)
  );

  // ---------------------------------------------------------------- clocks
  // clk_ld runs from the start, as if the divider were free, to reach every clk_ld flop.
  always #RefHalf clk_ref = ~clk_ref;
  always #LdHalf  clk_ld  = ~clk_ld;
  always #DcoHalf clk_dco = ~clk_dco;
  always @(posedge clk_dco) ph <= {ph[6:0], ~ph[7]};
  always @(posedge clk_ld) early <= $random;

  // ---------------------------------------------------------------- checks
  localparam int Outputs = 17;

  logic [Outputs-1:0] unknown_mask = '0;
  string              names [Outputs] = '{"prdata", "pready", "pslverr", "band", "fine", "mod", "nr",
                                          "nf", "trim_r", "trim_f", "bias_en", "mmd_rst", "pre_rst",
                                          "dco_fast", "lock", "lol", "monitor_alarm"};

  function automatic logic [Outputs-1:0] unknown_now();
    return {$isunknown(prdata), $isunknown(pready), $isunknown(pslverr), $isunknown(band),
            $isunknown(fine), $isunknown(mod), $isunknown(nr), $isunknown(nf), $isunknown(trim_r),
            $isunknown(trim_f), $isunknown(bias_en), $isunknown(mmd_rst), $isunknown(pre_rst),
            $isunknown(dco_fast), $isunknown(lock), $isunknown(lol), $isunknown(alarm)};
  endfunction

  initial begin

    // in reset, before any clock edge; the reset pin starts unknown, as at power-up
    #1 rst_n = 1'b0;
    #1;
    unknown_mask = unknown_now();

    // in reset with the clocks running, then released
    repeat (8) @(posedge clk_ref);
    unknown_mask |= unknown_now();
    rst_n = 1'b1;
    repeat (Checks) begin
      @(negedge clk_ref);
      unknown_mask |= unknown_now();
    end

    for (int index = 0; index < Outputs; index++) begin
      if (unknown_mask[Outputs - 1 - index]) begin
        $display("unknown after reset: %s", names[index]);
      end
    end
    $display("reset_unknowns = %0d", $countones(unknown_mask));
    $finish;
  end

endmodule
