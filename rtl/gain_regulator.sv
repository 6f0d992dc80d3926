// ----------------------------------------------------------------------------
// gain_regulator.sv  K_P regulation on the decisions' sign-change rate
// ----------------------------------------------------------------------------
module gain_regulator #(
  parameter int unsigned KpStart          = 160,
  parameter int unsigned KpMin            = 16,
  parameter int unsigned KpMax            = 4095,
  parameter int unsigned RateWindow       = 1024,
  parameter int unsigned SignChangeTarget = 133
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        early_i,
  output logic [11:0] kp_o
);

  localparam int unsigned CycleBits = $clog2(RateWindow);
  localparam int unsigned CountBits = CycleBits + 1;

  logic                 previous_q;
  logic [CycleBits-1:0] cycle_q, cycle_d;
  logic [CountBits-1:0] changes_q, changes_d, changes_total;
  logic [11:0]          kp_q, kp_d;
  logic [12:0]          kp_raised;
  logic [11:0]          kp_lowered, kp_up, kp_down;

  // K_P moves by 1/16 of itself, within its limits
  assign kp_raised  = {1'b0, kp_q} + {5'd0, kp_q[11:4]};
  assign kp_lowered = kp_q - {4'd0, kp_q[11:4]};
  assign kp_up      = (kp_raised > 13'(KpMax)) ? 12'(KpMax) : kp_raised[11:0];
  assign kp_down    = (kp_lowered < 12'(KpMin)) ? 12'(KpMin) : kp_lowered;

  assign changes_total = changes_q + {{CycleBits{1'b0}}, early_i ^ previous_q};

  always_comb begin
    cycle_d   = cycle_q;
    changes_d = changes_q;
    kp_d      = kp_q;

    if (enable_i) begin
      cycle_d   = cycle_q + 1'b1;
      changes_d = changes_total;
      if (cycle_q == CycleBits'(RateWindow - 1)) begin
        changes_d = '0;
        if (changes_total > CountBits'(SignChangeTarget)) begin
          kp_d = kp_down;
        end else if (changes_total < CountBits'(SignChangeTarget)) begin
          kp_d = kp_up;
        end
      end
    end else begin
      cycle_d   = '0;
      changes_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_q <= 1'b0;
      cycle_q    <= '0;
      changes_q  <= '0;
      kp_q       <= 12'(KpStart);
    end else begin
      previous_q <= early_i;
      cycle_q    <= cycle_d;
      changes_q  <= changes_d;
      kp_q       <= kp_d;
    end
  end

  assign kp_o = kp_q;

endmodule
