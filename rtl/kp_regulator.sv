// ----------------------------------------------------------------------------
// kp_regulator.sv  TRACK's K_P held by a probe correlation
// ----------------------------------------------------------------------------
module kp_regulator #(
  parameter int unsigned Window       = 4096,
  parameter int unsigned Target       = 184,
  parameter int unsigned StepShift    = 5,
  parameter int unsigned BalanceLow   = 1536,
  parameter int unsigned BalanceHigh  = 2560,
  parameter int unsigned FloorShift   = 3,
  parameter int unsigned CeilingShift = 2,
  parameter logic [16:0] ProbeSeed    = 17'h1b3c5
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        early_i,
  input  logic [11:0] kp_i,
  output logic [11:0] kp_o,
  output logic [1:0]  probe_o
);

  localparam int unsigned CountBits = $clog2(Window);
  localparam int unsigned TotalBits = CountBits + 2;

  if (Window != (1 << CountBits) || Target >= Window / 2) begin : gen_window_check
    $error("Window must be a power of two and Target below half of it");
  end

  logic                        active_q;
  logic [16:0]                 lfsr_q;
  logic signed [TotalBits-1:0] total_q;
  logic [CountBits-1:0]        count_q;
  logic [CountBits:0]          early_count_q;
  logic [11:0]                 kp_q;

  logic                        agree, counted, window_done, balanced, lower, raise;
  logic signed [TotalBits-1:0] total;
  logic [CountBits:0]          early_total;
  logic [11:0]                 step, floor_kp;
  logic signed [13:0]          moved;
  logic [13:0]                 ceiling_wide;
  logic [11:0]                 ceiling_kp;
  logic [11:0]                 kp_next;

  // ---------------------------------------------------------------- correlation
  // The probe that set the decision register's edge left the word through lfsr bits 3 and 4, so
  // the decision counts +-1 against them where they agree and not at all where they differ.
  assign agree       = (lfsr_q[3] == lfsr_q[4]);
  assign counted     = (early_i == lfsr_q[3]);
  assign total       = agree ? (counted ? total_q + 1'b1 : total_q - 1'b1) : total_q;
  assign early_total = early_count_q + (CountBits + 1)'(early_i);
  assign window_done = (count_q == CountBits'(Window - 1));
  assign balanced    = (early_total >= (CountBits + 1)'(BalanceLow))
                       && (early_total <= (CountBits + 1)'(BalanceHigh));
  assign lower       = (total > $signed(TotalBits'(Target)));
  assign raise       = (total < $signed(TotalBits'(Target)));

  // ---------------------------------------------------------------- K_P step and bounds
  assign step     = ((kp_q >> StepShift) == '0) ? 12'd1 : (kp_q >> StepShift);
  assign moved    = lower ? $signed({2'b00, kp_q}) - $signed({2'b00, step})
                          : $signed({2'b00, kp_q}) + $signed({2'b00, step});
  assign floor_kp = kp_i >> FloorShift;
  assign ceiling_wide = {2'b00, kp_i} << CeilingShift;
  assign ceiling_kp   = (ceiling_wide > 14'd4095) ? 12'hfff : ceiling_wide[11:0];

  always_comb begin
    if (moved < $signed({2'b00, floor_kp})) begin
      kp_next = floor_kp;
    end else if (moved > $signed({2'b00, ceiling_kp})) begin
      kp_next = ceiling_kp;
    end else begin
      kp_next = moved[11:0];
    end
    if (kp_next > ceiling_kp) begin
      kp_next = ceiling_kp;
    end
  end

  // ---------------------------------------------------------------- registers
  // Out of TRACK the regulator follows the FLL's K_P and restarts its probe from the seed.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      active_q      <= 1'b0;
      lfsr_q        <= ProbeSeed;
      total_q       <= '0;
      count_q       <= '0;
      early_count_q <= '0;
      kp_q          <= '0;
    end else if (!enable_i) begin
      active_q      <= 1'b0;
      lfsr_q        <= ProbeSeed;
      total_q       <= '0;
      count_q       <= '0;
      early_count_q <= '0;
      kp_q          <= kp_i;
    end else begin
      active_q <= 1'b1;
      lfsr_q   <= {lfsr_q[15:0], lfsr_q[16] ^ lfsr_q[13]};
      if (active_q) begin
        if (window_done) begin
          total_q       <= '0;
          count_q       <= '0;
          early_count_q <= '0;
          if (balanced && (lower || raise)) begin
            kp_q <= kp_next;
          end
        end else begin
          total_q       <= total;
          count_q       <= count_q + 1'b1;
          early_count_q <= early_total;
        end
      end
    end
  end

  // ---------------------------------------------------------------- outputs
  // The probe moves the word by twice K_P times (bit 0 - bit 1): 2'b01 up, 2'b11 down.
  assign kp_o    = kp_q;
  assign probe_o = (!active_q || lfsr_q[0] == lfsr_q[1]) ? 2'b00 : (lfsr_q[0] ? 2'b01 : 2'b11);

endmodule
