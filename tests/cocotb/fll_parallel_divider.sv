// ----------------------------------------------------------------------------
// fll_parallel_divider.sv  restoring divider of the reference FLL
// ----------------------------------------------------------------------------
module divider #(
  parameter int unsigned Width = 32
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,
  input  logic [Width-1:0] dividend_i,
  input  logic [Width-1:0] divisor_i,
  output logic             done_o,
  output logic [Width-1:0] quotient_o
);

  localparam int unsigned StepBits = $clog2(Width + 1);

  logic [Width-1:0]    quotient_q, divisor_q;
  logic [Width:0]      remainder_q, trial;
  logic [StepBits-1:0] steps_q;
  logic                busy_q, done_q;

  assign trial = {remainder_q[Width-1:0], quotient_q[Width-1]} - {1'b0, divisor_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      quotient_q  <= '0;
      divisor_q   <= '0;
      remainder_q <= '0;
      steps_q     <= '0;
      busy_q      <= 1'b0;
      done_q      <= 1'b0;
    end else begin
      done_q <= 1'b0;
      if (start_i) begin
        quotient_q  <= dividend_i;
        divisor_q   <= divisor_i;
        remainder_q <= '0;
        steps_q     <= StepBits'(Width);
        busy_q      <= 1'b1;
      end else if (busy_q) begin
        if (trial[Width]) begin
          remainder_q <= {remainder_q[Width-1:0], quotient_q[Width-1]};
          quotient_q  <= {quotient_q[Width-2:0], 1'b0};
        end else begin
          remainder_q <= trial;
          quotient_q  <= {quotient_q[Width-2:0], 1'b1};
        end
        steps_q <= steps_q - 1'b1;
        if (steps_q == StepBits'(1)) begin
          busy_q <= 1'b0;
          done_q <= 1'b1;
        end
      end
    end
  end

  assign done_o     = done_q;
  assign quotient_o = quotient_q;

endmodule
