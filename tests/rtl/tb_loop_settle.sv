`timescale 1fs/1fs
// ----------------------------------------------------------------------------
// tb_loop_settle.sv  stimulus and edge record for the settling wrapper
// ----------------------------------------------------------------------------
module tb_loop_settle;

  parameter int unsigned Nint       = 15;
  parameter int unsigned Nfrac      = 59000;
  parameter int unsigned WordPreset = 16384;
  parameter int unsigned KpPreset   = 160;
  parameter int unsigned GearPreset = 2;
  parameter int unsigned HoldCycles = 4;
  parameter int unsigned ShiftAfter = 0;
  parameter int unsigned DivDelayFs = 200000;
  parameter int unsigned DivWidthFs = 2500000;
  parameter int unsigned LdDelayFs  = 5400000;
  parameter int unsigned LdWidthFs  = 2500000;
  parameter int unsigned StartFs    = 1000000;
  parameter int unsigned ResetFs    = 3000000;
  parameter int unsigned Cycles     = 200;

  logic        rst_n;
  logic        early = 1'b0;
  wire  [27:18] out_hi;
  wire  [17:0]  out_lo;
  wire  [27:0]  out_word = {out_hi, out_lo};
  wire          div = out_word[27];
  wire          ld  = out_word[26];

  loop_settle #(
    .Nint       (Nint),
    .Nfrac      (Nfrac),
    .WordPreset (15'(WordPreset)),
    .KpPreset   (KpPreset),
    .GearPreset (GearPreset),
    .HoldCycles (HoldCycles),
    .ShiftAfter (ShiftAfter),
    .DivDelayFs (DivDelayFs),
    .DivWidthFs (DivWidthFs),
    .LdDelayFs  (LdDelayFs),
    .LdWidthFs  (LdWidthFs),
    .StartFs    (StartFs)
  ) u_settle (
    .in_i     ({rst_n, early}),
    .out_hi_o (out_hi),
    .out_lo_o (out_lo)
  );

  // ---------------------------------------------------------------- stimulus
  // early follows a fixed pseudo-random sequence, changed on each falling ld
  logic [15:0] pattern = 16'hB5E3;
  int          lds = 0;

  // reset falls from unknown, as the d_cosim input does at its first update
  initial begin
    #2 rst_n = 1'b0;
    #(ResetFs - 2) rst_n = 1'b1;
  end

  always @(negedge ld) begin
    pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    early   = pattern[0];
  end

  // ---------------------------------------------------------------- records
  initial begin
    #1 if ($isunknown(out_word)) $display("unknown %0t", $time);
  end

  always @(out_word) begin
    if ($isunknown(out_word)) $display("unknown %0t", $time);
  end

  always @(posedge div) $display("div_rise %0t", $time);
  always @(negedge div) $display("div_fall %0t", $time);
  always @(negedge ld)  $display("ld_fall %0t", $time);

  // the modulus and code the loop sets at this ld, read once its registers have taken the edge
  always @(posedge ld) begin
    $display("ld_rise %0t early %0d gear %0d", $time, early, out_word[1:0]);
    #2 $display("ld_set %0t mod %0d fine %0d", $time, u_settle.u_preset.u_loop.mod_o, u_settle.u_preset.u_loop.fine_o);
    lds++;
    if (lds == Cycles) begin
      #(LdWidthFs);
      $finish;
    end
  end

endmodule
