// ----------------------------------------------------------------------------
// fll.sv  DCO gain measurement and measure-and-correct FLL
// ----------------------------------------------------------------------------
module fll #(
  parameter int unsigned CountWidth   = 20,
  parameter int unsigned SettleCycles = 8,
  parameter int unsigned GainCycles   = 128,
  parameter int unsigned StepCodes    = 128
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  clear_i,
  input  logic                  start_i,
  input  logic [CountWidth-1:0] count_i,
  input  logic [20:0]           n_total_i,
  input  logic [7:0]            beta_i,
  output logic [14:0]           word_o,
  output logic [11:0]           kp_o,
  output logic [15:0]           gain_o,
  output logic                  done_o
);

  typedef enum logic [2:0] {
    GainHigh = 3'd0,
    GainLow  = 3'd1,
    First    = 3'd2,
    Second   = 3'd3,
    Last     = 3'd4
  } phase_e;

  typedef enum logic [1:0] {
    Idle   = 2'd0,
    Settle = 2'd1,
    Count  = 2'd2,
    Apply  = 2'd3
  } step_e;

  localparam logic [14:0] WordMid    = 15'd16384;
  localparam logic [14:0] WordStep   = 15'(StepCodes * 32);
  localparam int unsigned TimerBits  = 9;
  localparam int unsigned Product    = 48;

  // Gain bounds of 100 and 280 ppm a code as 2^26 / 20000 and 2^26 x 7 / 50000.
  localparam logic [13:0] GainLowScale  = 14'd3355;
  localparam logic [13:0] GainHighScale = 14'd9395;
  localparam logic [13:0] MillionOver64 = 14'd15625;

  if (GainCycles != 128 || StepCodes != 128) begin : gen_scale_check
    $error("the gain scaling assumes 128-cycle counts on a 256-code step");
  end
  // Both divisions start at the end of the gain counts and must finish within the first count.
  if (SettleCycles + 64 <= 41) begin : gen_divide_check
    $error("the first count ends before the divisions");
  end

  phase_e                       phase_q, phase_d;
  step_e                        step_q, step_d;
  logic [TimerBits-1:0]         timer_q, timer_d, window;
  logic [CountWidth-1:0]        start_count_q, start_count_d, counted;
  logic [CountWidth-1:0]        high_count_q, high_count_d;
  logic [CountWidth-1:0]        measured_q, measured_d;
  logic [14:0]                  word_q, word_d;
  logic [15:0]                  gain_q, gain_d;
  logic [11:0]                  kp_q, kp_d;
  logic                         done_q, done_d, divide_start;

  logic signed [CountWidth:0]   difference;
  logic [34:0]                  low_bound_full, high_bound_full;
  logic [16:0]                  low_bound, high_bound, raw_gain, clamped_gain;
  logic [39:0]                  kp_dividend, kp_divisor, kp_quotient;
  logic [31:0]                  inverse_quotient;
  logic                         kp_done, inverse_done;
  logic signed [39:0]           error, error_clamped;
  logic signed [Product-1:0]    correction_full, correction, correction_limited;
  logic signed [17:0]           word_next;

  // ---------------------------------------------------------------- counting windows
  always_comb begin
    unique case (phase_q)
      GainHigh, GainLow: window = TimerBits'(GainCycles);
      First, Second:     window = TimerBits'(64);
      default:           window = TimerBits'(256);
    endcase
  end

  assign counted = count_i - start_count_q;

  // ---------------------------------------------------------------- gain in 1/256 counts
  // The step moves D = N_total x g x 2^15 / 10^6 counts over 128 cycles for g ppm a code.
  assign difference      = $signed({1'b0, high_count_q}) - $signed({1'b0, measured_q});
  assign low_bound_full  = 35'(n_total_i) * 35'(GainLowScale);
  assign high_bound_full = 35'(n_total_i) * 35'(GainHighScale);
  assign low_bound       = low_bound_full[34:18];
  assign high_bound      = high_bound_full[34:18];
  assign raw_gain        = (difference <= 0) ? '0 :
                           (difference > (CountWidth+1)'(511)) ? 17'h1ffff :
                           {difference[8:0], 8'd0};
  assign clamped_gain    = (raw_gain < low_bound)  ? low_bound :
                           (raw_gain > high_bound) ? high_bound : raw_gain;

  // ---------------------------------------------------------------- K_P and 1/gain
  // K_P in 1/16 LSB of the 15-bit word is beta x N_fix x 2^10 / (15625 x gain_256).
  assign divide_start = (step_q == Apply) && (phase_q == GainLow);
  assign kp_dividend  = 40'(beta_i) * 40'(n_total_i) * 40'd1024
                        + ((40'(MillionOver64) * 40'(clamped_gain)) >> 1);
  assign kp_divisor   = 40'(MillionOver64) * 40'(clamped_gain);

  divider #(.Width(40)) u_kp_divider (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (divide_start),
    .dividend_i (kp_dividend),
    .divisor_i  (kp_divisor),
    .done_o     (kp_done),
    .quotient_o (kp_quotient)
  );

  divider #(.Width(32)) u_inverse_divider (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (divide_start),
    .dividend_i (32'd1 << 30),
    .divisor_i  (32'(clamped_gain)),
    .done_o     (inverse_done),
    .quotient_o (inverse_quotient)
  );

  // ---------------------------------------------------------------- correction
  // The word moves by the counted error over the gain: error x 64 / gain_256 after 64 cycles,
  // error x 16 / gain_256 after 256, with error in 1/65536 counts.
  assign error           = $signed({4'd0, measured_q, 16'd0})
                           - $signed({3'd0, n_total_i, 16'd0} >> ((phase_q == Last) ? 8 : 10));
  assign error_clamped   = (error > $signed(40'd1 << 29))  ? $signed(40'd1 << 29) :
                           (error < -$signed(40'd1 << 29)) ? -$signed(40'd1 << 29) : error;
  assign correction_full = Product'(error_clamped) * $signed({1'b0, inverse_quotient[16:0]});
  assign correction      = (phase_q == Last) ? (correction_full + (Product'(1) <<< 25)) >>> 26
                                             : (correction_full + (Product'(1) <<< 23)) >>> 24;
  assign correction_limited = (correction > Product'(32767))  ? Product'(32767) :
                              (correction < -Product'(32767)) ? -Product'(32767) : correction;
  assign word_next          = $signed({3'd0, word_q}) - 18'(correction_limited);

  // ---------------------------------------------------------------- sequence
  always_comb begin
    phase_d       = phase_q;
    step_d        = step_q;
    timer_d       = timer_q;
    start_count_d = start_count_q;
    high_count_d  = high_count_q;
    measured_d    = measured_q;
    word_d        = word_q;
    gain_d        = gain_q;
    kp_d          = kp_q;
    done_d        = 1'b0;

    if (kp_done) begin
      kp_d = (kp_quotient > 40'd4095) ? 12'hfff : kp_quotient[11:0];
    end

    unique case (step_q)
      Idle: ;

      Settle: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerBits'(SettleCycles - 1)) begin
          step_d        = Count;
          timer_d       = '0;
          start_count_d = count_i;
        end
      end

      Count: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == window - 1'b1) begin
          step_d     = Apply;
          timer_d    = '0;
          measured_d = counted;
        end
      end

      Apply: begin
        unique case (phase_q)
          GainHigh: begin
            high_count_d = measured_q;
            word_d       = WordMid - WordStep;
            phase_d      = GainLow;
            step_d       = Settle;
          end
          GainLow: begin
            gain_d  = clamped_gain[15:0];
            word_d  = WordMid;
            phase_d = First;
            step_d  = Settle;
          end
          default: begin
            word_d = (word_next < 0)          ? 15'd0 :
                     (word_next > 18'sd32767) ? 15'h7fff : word_next[14:0];
            if (phase_q == Last) begin
              step_d = Idle;
              done_d = 1'b1;
            end else begin
              phase_d = phase_e'(phase_q + 3'd1);
              step_d  = Settle;
            end
          end
        endcase
      end

      default: step_d = Idle;
    endcase

    if (start_i) begin
      phase_d = GainHigh;
      step_d  = Settle;
      timer_d = '0;
      word_d  = WordMid + WordStep;
    end

    // A restart stops a search in progress, which would otherwise step the word during BAND.
    if (clear_i) begin
      step_d = Idle;
      word_d = WordMid;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q       <= GainHigh;
      step_q        <= Idle;
      timer_q       <= '0;
      start_count_q <= '0;
      high_count_q  <= '0;
      measured_q    <= '0;
      word_q        <= WordMid;
      gain_q        <= '0;
      kp_q          <= '0;
      done_q        <= 1'b0;
    end else begin
      phase_q       <= phase_d;
      step_q        <= step_d;
      timer_q       <= timer_d;
      start_count_q <= start_count_d;
      high_count_q  <= high_count_d;
      measured_q    <= measured_d;
      word_q        <= word_d;
      gain_q        <= gain_d;
      kp_q          <= kp_d;
      done_q        <= done_d;
    end
  end

  assign word_o = word_q;
  assign kp_o   = kp_q;
  assign gain_o = gain_q;
  assign done_o = done_q;

endmodule
