// ----------------------------------------------------------------------------
// frac_modulator.sv  first-order delta-sigma for the divider modulus
// ----------------------------------------------------------------------------
module frac_modulator #(
  parameter logic [15:0] LfsrSeed = 16'hACE1
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [4:0]  nint_i,
  input  logic [15:0] nfrac_i,
  output logic [2:0]  mod_o,
  output logic [15:0] residue_o
);

  logic [15:0] lfsr_q, lfsr_d;
  logic [15:0] acc_q;
  logic        carry_q;
  logic [16:0] sum;

  // dither bit, x^16 + x^14 + x^13 + x^11 + 1
  assign lfsr_d = {lfsr_q[14:0], lfsr_q[15] ^ lfsr_q[13] ^ lfsr_q[12] ^ lfsr_q[10]};

  // accumulator
  assign sum = {1'b0, acc_q} + {1'b0, nfrac_i} + {16'd0, lfsr_q[0]};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lfsr_q  <= LfsrSeed;
      acc_q   <= '0;
      carry_q <= 1'b0;
    end else begin
      lfsr_q  <= lfsr_d;
      acc_q   <= sum[15:0];
      carry_q <= sum[16];
    end
  end

  // The modulus set at ld(k-1) is latched by the divider at div(k) and closes the cycle that
  // ends with edge k+1. The residue produced with it is how early that edge is, in DCO periods.
  assign mod_o     = 3'(nint_i - 5'd12 + {4'd0, carry_q});
  assign residue_o = acc_q;

endmodule
