// ----------------------------------------------------------------------------
// fine_dither.sv  first-order delta-sigma from fine word to DAC
// ----------------------------------------------------------------------------
module fine_dither (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [14:0] word_i,
  output logic [9:0]  code_o
);

  // The code leaves reset at mid-scale, and follows the word from the first clock.
  localparam logic [9:0] CodeReset = 10'd512;

  logic [4:0]  acc_q;
  logic [9:0]  code_q, code_d;
  logic [5:0]  sum;
  logic [10:0] code_full;

  assign sum       = {1'b0, acc_q} + {1'b0, word_i[4:0]};
  assign code_full = {1'b0, word_i[14:5]} + {10'd0, sum[5]};

  // hold the top code rather than wrap
  assign code_d = code_full[10] ? 10'h3ff : code_full[9:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q  <= '0;
      code_q <= CodeReset;
    end else begin
      acc_q  <= sum[4:0];
      code_q <= code_d;
    end
  end

  assign code_o = code_q;

endmodule
