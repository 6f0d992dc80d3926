// ----------------------------------------------------------------------------
// line_select.sv  vernier mapper and delay-line select registers
// ----------------------------------------------------------------------------
module line_select (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] residue_i,
  output logic [4:0]  nf_o,
  output logic [2:0]  nr_o,
  output logic [4:0]  q_o,
  output logic [2:0]  r_o
);

  logic [7:0] m;
  logic [4:0] q;
  logic [2:0] r;
  logic [4:0] nf_q, q_q;
  logic [2:0] nr_q, r_q;

  // m = round(128 e), 0..128
  assign m = 8'((17'(residue_i) + 17'd256) >> 9);
  assign q = m[7:3];
  assign r = m[2:0];

  // selects, loaded after the edge that used them has left both lines
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      nf_q <= '0;
      nr_q <= '0;
      q_q  <= '0;
      r_q  <= '0;
    end else begin
      nf_q <= q + {2'd0, r};
      nr_q <= r;
      q_q  <= q;
      r_q  <= r;
    end
  end

  assign nf_o = nf_q;
  assign nr_o = nr_q;
  assign q_o  = q_q;
  assign r_o  = r_q;

endmodule
