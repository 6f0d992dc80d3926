// ----------------------------------------------------------------------------
// sign_lms.sv  sign-LMS trim of one delay line's unit delay
// ----------------------------------------------------------------------------
module sign_lms #(
  parameter int unsigned CodeWidth    = 5,
  parameter bit          RaiseOnLate  = 1'b0,
  parameter int unsigned Threshold    = 512,
  parameter int unsigned EndUpdates   = 256,
  parameter int unsigned MeanPreset   = 1920,
  parameter int unsigned SpreadWindow = 256,
  parameter int unsigned SpreadMin    = 32
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 load_i,
  input  logic [7:0]           trim_i,
  input  logic                 enable_i,
  input  logic                 early_i,
  input  logic [CodeWidth-1:0] code_i,
  output logic [7:0]           trim_o,
  output logic                 spread_o,
  output logic                 fail_o
);

  // The mean keeps 16 fraction bits. With only 8 the truncated update settles half a code low,
  // and that bias turns any run of same-sign decisions into a false correlation.
  localparam int unsigned MeanFrac   = 16;
  localparam int unsigned MeanShift  = 8;
  localparam int unsigned CorrFrac   = MeanFrac - MeanShift;
  localparam int unsigned MeanWidth  = CodeWidth + MeanFrac;
  localparam int unsigned DevWidth   = MeanWidth + 2;
  localparam int unsigned LimitBits  = ($clog2(Threshold) > CodeWidth) ? $clog2(Threshold) : CodeWidth;
  localparam int unsigned CorrWidth  = LimitBits + CorrFrac + 2;
  localparam int unsigned SpreadBits = $clog2(SpreadWindow);
  localparam int unsigned EndBits    = (EndUpdates > 1) ? $clog2(EndUpdates) : 1;

  localparam logic [7:0] TrimReset = 8'h90;

  localparam logic signed [DevWidth-1:0] OffsetReset = -DevWidth'(MeanPreset);

  localparam logic signed [CorrWidth-1:0] Limit = CorrWidth'(Threshold) <<< CorrFrac;

  logic [CodeWidth-1:0]       code_used_q, code_last_q;
  logic [MeanWidth-1:0]       mean_q, mean_d;
  logic signed [DevWidth-1:0] deviation, offset_q;
  logic signed [CorrWidth-1:0] corr_q, corr_d, total;
  logic [SpreadBits-1:0]      spread_cycle_q;
  logic [SpreadBits:0]        spread_count_q, spread_count_d;
  logic                       spread_q, spread_d;
  logic [2:0]                 coarse_q, coarse_d;
  logic [4:0]                 fine_q, fine_d;
  logic [EndBits-1:0]         end_count_q, end_count_d;
  logic                       fail_q, fail_d;
  logic [2:0]                 coarse_load, coarse_raised, coarse_lowered;
  logic [4:0]                 fine_load, fine_raised, fine_lowered;
  logic                       up, down, request, code_up, fine_free, coarse_free;

  // ---------------------------------------------------------------- code statistics
  // The mean restarts from its preset while the loop is held, so that ld's faster rate before
  // ALIGN leaves nothing behind in it.
  // The copy is taken at the same ld edge as the decision, so both belong to one feedback edge.
  // The code's offset from its mean is registered with the code, from the incoming code and the
  // next mean, so that the correlation starts from a register.
  assign mean_d    = MeanWidth'(DevWidth'(mean_q) + offset_q);
  assign deviation = DevWidth'({code_i, {MeanFrac{1'b0}}}) - DevWidth'(mean_q) - offset_q;

  assign spread_count_d = spread_count_q + {{SpreadBits{1'b0}}, code_used_q != code_last_q};
  assign spread_d       = (spread_count_d >= (SpreadBits + 1)'(SpreadMin));

  // ---------------------------------------------------------------- correlation
  // One register holds the correlation. It stays within twice the threshold, because it clears
  // as soon as it passes either one.
  assign total    = early_i ? corr_q - CorrWidth'(offset_q) : corr_q + CorrWidth'(offset_q);
  assign up       = (total >= Limit);
  assign down     = (total <= -Limit);
  assign request  = enable_i & ~load_i & spread_q & ~fail_q & (up | down);
  assign code_up  = up ? RaiseOnLate : ~RaiseOnLate;

  // ---------------------------------------------------------------- trim steps
  assign coarse_load = trim_i[7:5];
  assign fine_load   = trim_i[4:0];

  assign fine_free   = code_up ? (fine_q != 5'd31) : (fine_q != 5'd0);
  assign coarse_free = code_up ? (coarse_q != 3'd7) : (coarse_q != 3'd0);

  // The steps are formed ahead and picked with gates, so that the direction is not merged into
  // the incrementer.
  assign fine_raised    = fine_q + 5'd1;
  assign fine_lowered   = fine_q - 5'd1;
  assign coarse_raised  = coarse_q + 3'd1;
  assign coarse_lowered = coarse_q - 3'd1;

  always_comb begin
    corr_d      = corr_q;
    coarse_d    = coarse_q;
    fine_d      = fine_q;
    end_count_d = end_count_q;
    fail_d      = fail_q;

    if (enable_i && spread_q && !fail_q) begin
      corr_d = (up || down) ? '0 : total;
    end

    // A restart reloads the trims and clears the failure, so that the trims never move while held.
    if (load_i) begin
      corr_d      = '0;
      coarse_d    = coarse_load;
      fine_d      = fine_load;
      end_count_d = '0;
      fail_d      = 1'b0;
    end else if (request) begin
      if (fine_free) begin
        fine_d      = ({5{code_up}} & fine_raised) | ({5{~code_up}} & fine_lowered);
        end_count_d = '0;
      end else if (end_count_q == EndBits'(EndUpdates - 1)) begin
        end_count_d = '0;
        if (coarse_free) begin
          coarse_d = ({3{code_up}} & coarse_raised) | ({3{~code_up}} & coarse_lowered);
          fine_d   = 5'd16;
        end else begin
          fail_d = 1'b1;
        end
      end else begin
        end_count_d = end_count_q + 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_used_q    <= '0;
      code_last_q    <= '0;
      mean_q         <= MeanWidth'(MeanPreset) << MeanShift;
      offset_q       <= OffsetReset;
      corr_q         <= '0;
      spread_cycle_q <= '0;
      spread_count_q <= '0;
      spread_q       <= 1'b0;
      coarse_q       <= TrimReset[7:5];
      fine_q         <= TrimReset[4:0];
      end_count_q    <= '0;
      fail_q         <= 1'b0;
    end else begin
      code_used_q    <= code_i;
      code_last_q    <= code_used_q;
      mean_q         <= mean_d;
      offset_q       <= deviation >>> MeanShift;
      if (load_i) begin
        mean_q   <= MeanWidth'(MeanPreset) << MeanShift;
        offset_q <= DevWidth'({code_i, {CorrFrac{1'b0}}}) - DevWidth'(MeanPreset);
      end
      corr_q         <= corr_d;
      spread_cycle_q <= spread_cycle_q + 1'b1;
      if (spread_cycle_q == SpreadBits'(SpreadWindow - 1)) begin
        spread_count_q <= '0;
        spread_q       <= spread_d;
      end else begin
        spread_count_q <= spread_count_d;
      end
      coarse_q       <= coarse_d;
      fine_q         <= fine_d;
      end_count_q    <= end_count_d;
      fail_q         <= fail_d;
    end
  end

  assign trim_o   = {coarse_q, fine_q};
  assign spread_o = spread_q;
  assign fail_o   = fail_q;

endmodule
