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
  output logic                  done_o,
  output logic                  busy_o
);

  typedef enum logic [2:0] {
    Idle     = 3'd0,
    GainHigh = 3'd1,
    GainLow  = 3'd2,
    Divide   = 3'd3,
    First    = 3'd4,
    Last     = 3'd5
  } phase_e;

  localparam logic [14:0] WordMid      = 15'd16384;
  localparam logic [14:0] WordStep     = 15'(StepCodes * 32);
  localparam int unsigned TimerBits    = 8;
  localparam int unsigned Product      = 42;
  localparam int unsigned ErrorBits    = 25;
  localparam int unsigned KeptBits     = 25;
  localparam int unsigned DroppedBits  = Product - KeptBits;
  localparam int unsigned InverseBits  = 17;
  localparam int unsigned InverseSteps = 5;
  localparam int unsigned Digits       = (ErrorBits - 1) / 2;
  localparam int unsigned ProductSteps = Digits + 1;
  localparam int unsigned LowKept      = ErrorBits - 1 - DroppedBits;
  localparam int unsigned ScaleBits    = 14;
  localparam int unsigned BoundSteps   = 2 * ScaleBits;
  localparam int unsigned BetaSteps    = 8;
  localparam int unsigned DivideFirst  = ScaleBits + 1;
  localparam int unsigned DivideSteps  = 15;
  localparam int unsigned KpSteps      = 41;

  // Gain bounds of 100 and 280 ppm a code as 2^26 / 20000 and 2^26 x 7 / 50000.
  localparam logic [13:0] GainLowScale  = 14'd3355;
  localparam logic [13:0] GainHighScale = 14'd9395;
  localparam logic [13:0] MillionOver64 = 14'd15625;

  if (GainCycles != 128 || StepCodes != 128) begin : gen_scale_check
    $error("the gain scaling assumes 128-cycle counts on a 256-code step");
  end

  phase_e                      phase_q, phase_d;
  logic                        apply_q, apply_d;
  logic [CountWidth-1:0]       high_count_q, high_count_d;
  logic [CountWidth-1:0]       measured_q, measured_d;
  logic [14:0]                 word_q, word_d;
  logic [16:0]                 gain_q, gain_d;
  logic [11:0]                 kp_q, kp_d;
  logic                        done_q, done_d;
  logic [InverseBits-1:0]      inverse_q;
  logic [InverseBits+1:0]      triple_q;
  logic [15:0]                 remainder_q;
  logic [InverseSteps-1:0]     inverse_steps_q;
  logic                        reciprocal_ready_q, kp_start_q;
  logic                        product_valid_q;
  logic signed [ErrorBits-1:0] error_q;
  logic signed [KeptBits-1:0]  product_q;
  logic [3:0]                  product_step_q;
  logic [ErrorBits-2:0]        digits_q;
  logic                        negative_q;
  logic [InverseBits+2:0]      high_q;
  logic [ErrorBits-2:0]        low_q;
  logic [4:0]                  bound_step_q;
  logic [34:0]                 shift_sum_q;
  logic [16:0]                 low_bound_q, high_bound_q;
  logic [5:0]                  kp_step_q;
  logic [20:0]                 kp_operand_q;
  logic [7:0]                  kp_bits_q;
  logic [32:0]                 kp_rest_q;
  logic [DivideSteps-1:0]      kp_quotient_q;

  logic [TimerBits-1:0]        window;
  logic [CountWidth-1:0]       counted;
  logic                        window_start, window_done, window_busy, divide_start, product_start;
  logic signed [CountWidth:0]  difference;
  logic [16:0]                 raw_gain, clamped_gain;
  logic                        bound_start, bound_bit, shift_bit;
  logic [34:0]                 shift_addend, shift_next;
  logic                        kp_scaling, kp_multiplying, kp_dividing, kp_done;
  logic [32:0]                 kp_rest_next, kp_shifted;
  logic [33:0]                 kp_addend;
  logic signed [33:0]          kp_trial;
  logic [14:0]                 kp_rounded;
  logic [11:0]                 kp_result;
  logic signed [InverseBits:0] trial;
  logic [CountWidth:0]         sum;
  logic [14:0]                 base;
  logic [22:0]                 expected;
  logic signed [31:0]          error, error_clamped;
  logic [InverseBits+1:0]      multiple;
  logic [InverseBits+2:0]      partial;
  logic signed [InverseBits+3:0] partial_signed;
  logic [InverseBits+3:0]      partial_addend;
  logic                        product_last, subtract;
  logic signed [KeptBits-1:0]  correction, correction_limited, round, rounded;
  logic signed [17:0]          word_next;
  logic [14:0]                 corrected;

  // ---------------------------------------------------------------- counting windows
  always_comb begin
    unique case (phase_q)
      First:   window = TimerBits'(64);
      Last:    window = TimerBits'(128);
      default: window = TimerBits'(GainCycles);
    endcase
  end

  count_window #(
    .CountWidth   (CountWidth),
    .SettleCycles (SettleCycles),
    .TimerBits    (TimerBits)
  ) u_window (
    .clk_i     (clk_i),
    .rst_ni    (rst_ni),
    .clear_i   (clear_i),
    .start_i   (window_start),
    .window_i  (window),
    .count_i   (count_i),
    .done_o    (window_done),
    .busy_o    (window_busy),
    .counted_o (counted)
  );

  // ---------------------------------------------------------------- gain in 1/256 counts
  // The step moves D = N_total x g x 2^15 / 10^6 counts over 128 cycles for g ppm a code.
  assign difference   = $signed({1'b0, high_count_q}) - $signed({1'b0, measured_q});
  assign raw_gain     = (difference <= 0) ? '0 :
                        (difference > (CountWidth+1)'(511)) ? 17'h1ffff :
                        {difference[8:0], 8'd0};
  assign clamped_gain = (raw_gain < low_bound_q)  ? low_bound_q :
                        (raw_gain > high_bound_q) ? high_bound_q : raw_gain;

  // ---------------------------------------------------------------- shift-add products
  // The bounds N_total x 3355 and N_total x 9395 are formed one bit of the constant a cycle from
  // the start of the GainLow count, and the divisor 15625 x gain in the first cycles of K_P. The
  // two never overlap, so they share one accumulator. N_total must hold through the GainLow count,
  // which it does because it changes only with clear_i.
  assign bound_start  = apply_q && (phase_q == GainHigh);
  assign bound_bit    = (bound_step_q > 5'(ScaleBits))
                        ? GainLowScale[4'(bound_step_q - 5'(ScaleBits + 1))]
                        : GainHighScale[4'(bound_step_q - 5'd1)];
  assign kp_scaling   = (kp_step_q != '0) && (kp_step_q <= 6'(ScaleBits));
  assign shift_bit    = kp_scaling ? MillionOver64[4'(6'(ScaleBits) - kp_step_q)] : bound_bit;
  assign shift_addend = kp_scaling ? 35'(gain_q) : 35'(n_total_i);
  assign shift_next   = {shift_sum_q[33:0], 1'b0} + (shift_bit ? shift_addend : '0);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bound_step_q <= '0;
      shift_sum_q  <= '0;
      low_bound_q  <= '0;
      high_bound_q <= '0;
    end else begin
      if (bound_start) begin
        bound_step_q <= 5'(BoundSteps);
        shift_sum_q  <= '0;
      end else if (bound_step_q != '0) begin
        bound_step_q <= bound_step_q - 1'b1;
        shift_sum_q  <= (bound_step_q == 5'(ScaleBits + 1)) ? '0 : shift_next;
        if (bound_step_q == 5'(ScaleBits + 1)) low_bound_q  <= shift_next[34:18];
        if (bound_step_q == 5'd1)              high_bound_q <= shift_next[34:18];
      end

      if (kp_start_q)      shift_sum_q <= '0;
      else if (kp_scaling) shift_sum_q <= shift_next;
    end
  end

  // ---------------------------------------------------------------- K_P
  // K_P in 1/16 LSB of the 15-bit word is beta x N_fix x 2^10 / (15625 x gain_256), rounded half
  // up. The divider starts a cycle after the gain is registered and writes kp_q 41 cycles later.
  // beta x N_fix forms one bit of beta a cycle beside the divisor. The restoring division then gives
  // 2^11 x beta x N_fix / divisor to 15 bits, and K_P is that quotient plus one, halved. Every
  // quotient of 2^14 or more sets the first bit and saturates K_P, as does a zero divisor.
  assign divide_start   = apply_q && (phase_q == GainLow);
  assign kp_multiplying = (kp_step_q != '0) && (kp_step_q <= 6'(BetaSteps));
  assign kp_dividing    = (kp_step_q >= 6'(DivideFirst)) && (kp_step_q < 6'(DivideFirst + DivideSteps));
  assign kp_done        = (kp_step_q == 6'(KpSteps));

  // The product's shift-add and the division's trial subtraction never overlap, so they share
  // one adder. Its carry enters through a low bit that is dropped.
  assign kp_shifted   = {kp_rest_q[31:0], kp_bits_q[7]};
  assign kp_addend    = kp_dividing ? ~{3'd0, shift_sum_q[30:0]}
                                    : {1'b0, (kp_bits_q[7] ? 33'(kp_operand_q) : 33'd0)};
  assign kp_trial     = 34'(({1'b0, kp_rest_q[31:0], kp_dividing && kp_bits_q[7], 1'b1}
                             + {kp_addend, kp_dividing}) >> 1);
  assign kp_rest_next = kp_trial[32:0];
  assign kp_rounded   = {1'b0, kp_quotient_q[13:0]} + 1'b1;
  assign kp_result    = (kp_quotient_q[14] || kp_rounded[14:13] != '0) ? 12'hfff : kp_rounded[12:1];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      kp_step_q     <= '0;
      kp_operand_q  <= '0;
      kp_bits_q     <= '0;
      kp_rest_q     <= '0;
      kp_quotient_q <= '0;
    end else if (kp_start_q) begin
      kp_step_q    <= 6'd1;
      kp_operand_q <= n_total_i;
      kp_bits_q    <= beta_i;
      kp_rest_q    <= '0;
    end else if (kp_step_q != '0) begin
      kp_step_q <= kp_done ? '0 : kp_step_q + 1'b1;

      // product, then its top bits as the first remainder
      if (kp_multiplying) begin
        kp_bits_q <= {kp_bits_q[6:0], 1'b0};
        kp_rest_q <= kp_rest_next;
        if (kp_step_q == 6'(BetaSteps)) begin
          kp_bits_q <= {kp_rest_next[3:0], 4'd0};
          kp_rest_q <= kp_rest_next >> 4;
        end
      end

      // restoring division
      if (kp_dividing) begin
        kp_bits_q     <= {kp_bits_q[6:0], 1'b0};
        kp_rest_q     <= kp_trial[33] ? kp_shifted : kp_trial[32:0];
        kp_quotient_q <= {kp_quotient_q[DivideSteps-2:0], !kp_trial[33]};
      end
    end
  end

  // ---------------------------------------------------------------- 2^30 / gain
  // The division starts at bit 16 with a remainder of 2^13, because every clamped gain lies above
  // 2^13 (N_total >= 12). The first correction waits for it, so 17 cycles replace 32.
  assign trial = $signed({1'b0, remainder_q, 1'b0}) - $signed({2'b0, gain_q[15:0]});

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      inverse_q       <= '0;
      triple_q        <= '0;
      remainder_q     <= '0;
      inverse_steps_q <= '0;
    end else if (divide_start) begin
      inverse_q       <= '0;
      triple_q        <= '0;
      remainder_q     <= 16'd8192;
      inverse_steps_q <= InverseSteps'(InverseBits);
    end else if (inverse_steps_q != '0) begin
      inverse_q       <= {inverse_q[InverseBits-2:0], !trial[InverseBits]};
      triple_q        <= {triple_q[InverseBits:0], 1'b0} + (trial[InverseBits] ? '0 : (InverseBits+2)'(3));
      remainder_q     <= trial[InverseBits] ? {remainder_q[14:0], 1'b0} : trial[15:0];
      inverse_steps_q <= inverse_steps_q - 1'b1;
    end
  end

  // reciprocal and K_P start pulses
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      reciprocal_ready_q <= 1'b0;
      kp_start_q         <= 1'b0;
    end else begin
      reciprocal_ready_q <= !divide_start && (inverse_steps_q == InverseSteps'(1));
      kp_start_q         <= divide_start;
    end
  end

  // ---------------------------------------------------------------- correction
  // The word moves by error x 2^12 / (window x gain_256), with the error in 1/65536 counts. The
  // first correction reads both gain counts as one 256-cycle count at mid-scale. Their mean lies
  // low where the fine curve bends (1,000 to 1,800 ppm on the tt fits), which the later counts
  // remove.
  always_comb begin
    unique case (phase_q)
      Divide: begin
        sum      = {1'b0, high_count_q} + {1'b0, measured_q};
        base     = WordMid;
        expected = {n_total_i, 2'd0};
      end
      First: begin
        sum      = {1'b0, counted};
        base     = word_q;
        expected = {2'd0, n_total_i};
      end
      default: begin
        sum      = {1'b0, counted};
        base     = word_q;
        expected = {1'b0, n_total_i, 1'b0};
      end
    endcase
  end

  // The error register follows its inputs every cycle, so it holds the count's error from the
  // window's last cycle when the apply cycle takes the product. The word follows a cycle later.
  assign product_start = (reciprocal_ready_q && phase_q == Divide)
                         || (apply_q && (phase_q == First || phase_q == Last));

  // error and clamp
  // The error is held in 1/1024 counts. In 1/65536 counts its six low bits are zero for the count,
  // for the expected count of each window and for the clamp of +-2^29, so none are kept.
  assign error         = $signed({1'b0, sum, 10'd0}) - $signed({9'd0, expected});
  assign error_clamped = (error > 32'sd8388608)  ? 32'sd8388608 :
                         (error < -32'sd8388608) ? -32'sd8388608 : error;

  // product
  // The product is summed in base 4, one digit of the error a cycle from its LSB, from the
  // multiples 0, 1, 2 and 3 of the inverse, with 3 x inverse formed beside the reciprocal
  // (triple_q). The sum shifts right two bits a step into low_q, and the error's sign bit
  // subtracts the inverse in a last step. A corrected word therefore follows its count by
  // ProductSteps + 1 cycles. Only the bits from 2^17 up are kept. The rounding adds at least 2^17
  // before a shift of 18 or more, so the bits below cannot carry into the result.
  always_comb begin
    unique case (digits_q[1:0])
      2'd0:    multiple = '0;
      2'd1:    multiple = (InverseBits+2)'(inverse_q);
      2'd2:    multiple = {1'b0, inverse_q, 1'b0};
      default: multiple = triple_q;
    endcase
  end

  // The digit steps and the sign's last step share one adder.
  assign product_last   = (product_step_q == 4'd1);
  assign subtract       = product_last && negative_q;
  assign partial_addend = !product_last ? (InverseBits+4)'(multiple)
                        : subtract      ? ~(InverseBits+4)'(inverse_q) : '0;
  assign partial_signed = (InverseBits+4)'(({1'b0, high_q, 1'b1} + {partial_addend, subtract}) >> 1);
  assign partial        = partial_signed[InverseBits+2:0];

  // rounding and word
  always_comb begin
    unique case (phase_q)
      Divide:  round = KeptBits'(4);
      First:   round = KeptBits'(1);
      default: round = KeptBits'(2);
    endcase
  end

  assign rounded = product_q + round;

  always_comb begin
    unique case (phase_q)
      Divide:  correction = rounded >>> 3;
      First:   correction = rounded >>> 1;
      default: correction = rounded >>> 2;
    endcase
  end

  assign correction_limited = (correction > KeptBits'(32767))  ? KeptBits'(32767) :
                              (correction < -KeptBits'(32767)) ? -KeptBits'(32767) : correction;
  assign word_next          = $signed({3'd0, base}) - 18'(correction_limited);
  assign corrected          = (word_next < 0)          ? 15'd0 :
                              (word_next > 18'sd32767) ? 15'h7fff : word_next[14:0];

  // correction registers
  // A clear or a start abandons a product in progress.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      product_valid_q <= 1'b0;
      error_q         <= '0;
      product_q       <= '0;
      product_step_q  <= '0;
      digits_q        <= '0;
      negative_q      <= 1'b0;
      high_q          <= '0;
      low_q           <= '0;
    end else begin
      product_valid_q <= (product_step_q == 4'd1) && !clear_i && !start_i;
      error_q         <= error_clamped[ErrorBits-1:0];
      if (clear_i || start_i) begin
        product_step_q <= '0;
      end else if (product_start) begin
        product_step_q <= 4'(ProductSteps);
        digits_q       <= error_q[ErrorBits-2:0];
        negative_q     <= error_q[ErrorBits-1];
        high_q         <= '0;
      end else if (product_step_q > 4'd1) begin
        product_step_q <= product_step_q - 1'b1;
        digits_q       <= digits_q >> 2;
        high_q         <= partial >> 2;
        low_q          <= {partial[1:0], low_q[ErrorBits-2:2]};
      end else if (product_step_q == 4'd1) begin
        product_step_q <= '0;
        product_q      <= {partial_signed[KeptBits-LowKept-1:0], low_q[ErrorBits-2:DroppedBits]};
      end
    end
  end

  // ---------------------------------------------------------------- sequence
  always_comb begin
    phase_d      = phase_q;
    apply_d      = 1'b0;
    high_count_d = high_count_q;
    measured_d   = measured_q;
    word_d       = word_q;
    gain_d       = gain_q;
    kp_d         = kp_q;
    done_d       = 1'b0;
    window_start = 1'b0;

    if (kp_done) kp_d = kp_result;

    if (window_done) begin
      measured_d = counted;
      apply_d    = 1'b1;
    end

    // each count's result, one cycle after its window
    if (apply_q) begin
      unique case (phase_q)
        GainHigh: begin
          high_count_d = measured_q;
          word_d       = WordMid - WordStep;
          phase_d      = GainLow;
          window_start = 1'b1;
        end
        GainLow: begin
          gain_d  = clamped_gain;
          phase_d = Divide;
        end
        default: ;
      endcase
    end

    // each corrected word, a cycle after its product
    if (product_valid_q) begin
      unique case (phase_q)
        Divide: begin
          word_d       = corrected;
          phase_d      = First;
          window_start = 1'b1;
        end
        First: begin
          word_d       = corrected;
          phase_d      = Last;
          window_start = 1'b1;
        end
        Last: begin
          word_d  = corrected;
          phase_d = Idle;
          done_d  = 1'b1;
        end
        default: ;
      endcase
    end

    if (start_i) begin
      phase_d      = GainHigh;
      apply_d      = 1'b0;
      word_d       = WordMid + WordStep;
      window_start = 1'b1;
    end

    // A restart stops a search in progress, which would otherwise step the word during BAND.
    if (clear_i) begin
      phase_d = Idle;
      apply_d = 1'b0;
      word_d  = WordMid;
      done_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q      <= Idle;
      apply_q      <= 1'b0;
      high_count_q <= '0;
      measured_q   <= '0;
      word_q       <= WordMid;
      gain_q       <= '0;
      kp_q         <= '0;
      done_q       <= 1'b0;
    end else begin
      phase_q      <= phase_d;
      apply_q      <= apply_d;
      high_count_q <= high_count_d;
      measured_q   <= measured_d;
      word_q       <= word_d;
      gain_q       <= gain_d;
      kp_q         <= kp_d;
      done_q       <= done_d;
    end
  end

  assign word_o = word_q;
  assign kp_o   = kp_q;
  assign gain_o = gain_q[15:0];
  assign done_o = done_q;

  // Every flip-flop holds while this is low and no start or clear comes, except error_q. That one
  // follows the count every cycle, and only a product reads it, long after the clock resumes.
  assign busy_o = (phase_q != Idle) || apply_q || done_q || window_busy
                  || (bound_step_q != '0) || (kp_step_q != '0) || kp_start_q
                  || (inverse_steps_q != '0) || reciprocal_ready_q
                  || (product_step_q != '0) || product_valid_q;

endmodule
