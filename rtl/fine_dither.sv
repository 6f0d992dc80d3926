// ----------------------------------------------------------------------------
// fine_dither.sv  first-order delta-sigma from fine word to DAC
// ----------------------------------------------------------------------------
module fine_dither (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [9:0]  code_i,
  input  logic [4:0]  acc_i,
  output logic [4:0]  acc_o,
  output logic [9:0]  code_o
);

  // The code leaves reset at mid-scale, and follows the word from the first clock.
  localparam logic [9:0] CodeReset = 10'd512;

  logic [4:0] acc_q;
  logic [9:0] code_q;

  // The filter forms the next code and accumulator from acc_o for every candidate word (the code is
  // the word's top ten bits plus the carry of acc_o and its five LSBs, held at the top code), because
  // it picks the word last.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q  <= '0;
      code_q <= CodeReset;
    end else begin
      acc_q  <= acc_i;
      code_q <= code_i;
    end
  end

  assign acc_o  = acc_q;
  assign code_o = code_q;

endmodule
