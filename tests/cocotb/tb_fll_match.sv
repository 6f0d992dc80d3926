`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// tb_fll_match.sv  FLL against its parallel-arithmetic version
// ----------------------------------------------------------------------------
module tb_fll_match;

  localparam int  FullCycles = 560;
  localparam real NominalPpm = 176.0;

  logic        clk = 1'b0, rst_n = 1'b0, clear = 1'b0, start = 1'b0;
  logic [19:0] count = '0;
  logic [20:0] n_total = 21'h10_4ccd;
  logic [7:0]  beta = 8'd30;
  logic [14:0] word, word_ref;
  logic [11:0] kp, kp_ref;
  logic [15:0] gain, gain_ref;
  logic        done, done_ref;

  fll u_fll (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .clear_i   (clear),
    .start_i   (start),
    .count_i   (count),
    .n_total_i (n_total),
    .beta_i    (beta),
    .word_o    (word),
    .kp_o      (kp),
    .gain_o    (gain),
    .done_o    (done)
  );

  fll_parallel u_reference (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .clear_i   (clear),
    .start_i   (start),
    .count_i   (count),
    .n_total_i (n_total),
    .beta_i    (beta),
    .word_o    (word_ref),
    .kp_o      (kp_ref),
    .gain_o    (gain_ref),
    .done_o    (done_ref)
  );

  always #10 clk = ~clk;

  // ---------------------------------------------------------------- counts
  // The count follows a DCO whose rate moves with the word, at a random gain and offset. In a
  // garbage run it takes a random value every cycle instead.
  real rate, gain_ppm, phase = 0.0;
  bit  garbage = 1'b0;

  always @(posedge clk) begin
    if (garbage) begin
      count <= 20'($urandom);
    end else begin
      phase = phase + rate * ((1.0 + gain_ppm * 1.0e-6) ** ((real'(word_ref) - 16384.0) / 32.0));
      count <= 20'($rtoi(phase) % (1 << 20));
    end
  end

  // ---------------------------------------------------------------- comparison
  int cycles = 0, mismatches = 0, dones = 0, kp_changes = 0, kp_saturated = 0;
  int gains_low = 0, gains_high = 0, gains_between = 0;
  int clears_at_apply = 0, restarts_in_kp = 0, beta_writes_in_kp = 0;
  logic [11:0] kp_last = '0;

  always @(negedge clk) begin
    if (rst_n) begin
      cycles++;
      if ({word, kp, gain, done} !== {word_ref, kp_ref, gain_ref, done_ref}) begin
        if (mismatches < 10)
          $display("mismatch at cycle %0d: word %0d/%0d kp %0d/%0d gain %0d/%0d done %0d/%0d", cycles,
                   word, word_ref, kp, kp_ref, gain, gain_ref, done, done_ref);
        mismatches++;
      end
      if (done_ref) dones++;
      if (kp_ref != kp_last) begin
        kp_changes++;
        if (kp_ref == 12'hfff) kp_saturated++;
      end
      kp_last = kp_ref;
      if (u_reference.apply_q && u_reference.phase_q == 3'd2) begin
        if (u_reference.clamped_gain == u_reference.low_bound && u_reference.raw_gain != u_reference.low_bound)
          gains_low++;
        else if (u_reference.clamped_gain == u_reference.high_bound && u_reference.raw_gain != u_reference.high_bound)
          gains_high++;
        else
          gains_between++;
      end
    end
  end

  // ---------------------------------------------------------------- stimulus
  // A channel changes only with clear, as the registers apply it. beta is written at any time.
  task automatic new_channel();
    int unsigned pick = $urandom_range(9);
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    if (pick < 7)      n_total = 21'($urandom_range(18 << 16, 12 << 16));
    else if (pick < 9) n_total = 21'($urandom);
    else               n_total = 21'($urandom_range(200));
    rate     = (real'(n_total) / 65536.0) * (1.0 + (real'($urandom_range(4000)) - 2000.0) * 1.0e-6);
    gain_ppm = real'($urandom_range(600)) * 1.0 + 5.0;
    if ($urandom_range(19) == 0) gain_ppm = NominalPpm;
    garbage  = ($urandom_range(14) == 0);
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  // Waits for the reference's gain apply, then acts on one of the next 43 cycles.
  task automatic act_after_gain(int unsigned action);
    int unsigned offset = ($urandom_range(3) == 0) ? 0 : $urandom_range(42);
    wait (u_reference.apply_q && u_reference.phase_q == 3'd2);
    repeat (offset) @(negedge clk);
    @(negedge clk);
    unique case (action)
      0: begin
        if (offset == 0) clears_at_apply++;
        clear = 1'b1;
        @(negedge clk) clear = 1'b0;
      end
      1: begin
        restarts_in_kp++;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
      end
      default: begin
        beta_writes_in_kp++;
        beta = 8'($urandom);
      end
    endcase
  endtask

  initial begin
    int unsigned seed, runs, pick;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("runs=%d", runs)) runs = 300;
    void'($urandom(seed));
    rate     = real'(n_total) / 65536.0;
    gain_ppm = NominalPpm;

    #25 rst_n = 1'b1;
    for (int run = 0; run < runs; run++) begin
      pick = $urandom_range(9);
      if ($urandom_range(3) == 0) beta = 8'($urandom);
      if (pick < 2) new_channel();
      pulse_start();
      unique case (pick)
        2, 3, 4: repeat (FullCycles) @(negedge clk);
        5: act_after_gain($urandom_range(2));
        6: begin
          act_after_gain(0);
          repeat ($urandom_range(60)) @(negedge clk);
        end
        7: repeat ($urandom_range(FullCycles)) @(negedge clk);
        8: begin
          repeat ($urandom_range(FullCycles)) @(negedge clk);
          new_channel();
        end
        default: begin
          act_after_gain(1);
          repeat (FullCycles) @(negedge clk);
        end
      endcase
      if ($urandom_range(20) == 0) begin
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
      end
    end
    repeat (FullCycles) @(negedge clk);

    $display("cycles = %0d", cycles);
    $display("mismatches = %0d", mismatches);
    $display("dones = %0d", dones);
    $display("kp_changes = %0d", kp_changes);
    $display("kp_saturated = %0d", kp_saturated);
    $display("gains_low = %0d", gains_low);
    $display("gains_high = %0d", gains_high);
    $display("gains_between = %0d", gains_between);
    $display("clears_at_apply = %0d", clears_at_apply);
    $display("restarts_in_kp = %0d", restarts_in_kp);
    $display("beta_writes_in_kp = %0d", beta_writes_in_kp);
    $finish;
  end

endmodule

// ---------------------------------------------------------------- reference FLL
// fll.sv at 1cda525, with its products in parallel, renamed to fll_parallel. Its corrected word
// waits ProductDelay more cycles, as long as the serial product of fll.sv takes.
module fll_parallel #(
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
  localparam int unsigned Product      = 48;
  localparam int unsigned ErrorBits    = 31;
  localparam int unsigned KeptBits     = 25;
  localparam int unsigned DroppedBits  = Product - KeptBits;
  localparam int unsigned InverseBits  = 17;
  localparam int unsigned InverseSteps = 5;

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
  logic [15:0]                 remainder_q;
  logic [InverseSteps-1:0]     inverse_steps_q;
  logic                        reciprocal_ready_q, kp_start_q;
  logic                        product_valid_q;
  logic signed [ErrorBits-1:0] error_q;
  logic signed [KeptBits-1:0]  product_q;

  logic [TimerBits-1:0]        window;
  logic [CountWidth-1:0]       counted;
  logic                        window_start, window_done, divide_start, product_start;
  logic signed [CountWidth:0]  difference;
  logic [34:0]                 low_bound_full, high_bound_full;
  logic [16:0]                 low_bound, high_bound, raw_gain, clamped_gain;
  logic [39:0]                 kp_dividend, kp_divisor, kp_quotient;
  logic                        kp_done;
  logic signed [InverseBits:0] trial;
  logic [CountWidth:0]         sum;
  logic [14:0]                 base;
  logic signed [39:0]          expected, error, error_clamped;
  logic signed [Product-1:0]   correction_full;
  logic signed [KeptBits-1:0]  correction, correction_limited;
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
    .counted_o (counted)
  );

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

  // ---------------------------------------------------------------- K_P
  // K_P in 1/16 LSB of the 15-bit word is beta x N_fix x 2^10 / (15625 x gain_256). The divider
  // starts a cycle after the gain is registered, to keep the gain's clamp out of its operands.
  assign divide_start = apply_q && (phase_q == GainLow);
  assign kp_dividend  = 40'(beta_i) * 40'(n_total_i) * 40'd1024
                        + ((40'(MillionOver64) * 40'(gain_q)) >> 1);
  assign kp_divisor   = 40'(MillionOver64) * 40'(gain_q);

  divider #(.Width(40)) u_kp_divider (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (kp_start_q),
    .dividend_i (kp_dividend),
    .divisor_i  (kp_divisor),
    .done_o     (kp_done),
    .quotient_o (kp_quotient)
  );

  // ---------------------------------------------------------------- 2^30 / gain
  // The division starts at bit 16 with a remainder of 2^13, because every clamped gain lies above
  // 2^13 (N_total >= 12). The first correction waits for it, so 17 cycles replace 32.
  assign trial = $signed({1'b0, remainder_q, 1'b0}) - $signed({2'b0, gain_q[15:0]});

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      inverse_q       <= '0;
      remainder_q     <= '0;
      inverse_steps_q <= '0;
    end else if (divide_start) begin
      inverse_q       <= '0;
      remainder_q     <= 16'd8192;
      inverse_steps_q <= InverseSteps'(InverseBits);
    end else if (inverse_steps_q != '0) begin
      inverse_q       <= {inverse_q[InverseBits-2:0], !trial[InverseBits]};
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
        expected = 40'({n_total_i, 16'd0} >> 8);
      end
      First: begin
        sum      = {1'b0, counted};
        base     = word_q;
        expected = 40'({n_total_i, 16'd0} >> 10);
      end
      default: begin
        sum      = {1'b0, counted};
        base     = word_q;
        expected = 40'({n_total_i, 16'd0} >> 9);
      end
    endcase
  end

  // The error register follows its inputs every cycle, so it holds the count's error from the
  // window's last cycle when the apply cycle takes the product. The word follows a cycle later.
  assign product_start = (reciprocal_ready_q && phase_q == Divide)
                         || (apply_q && (phase_q == First || phase_q == Last));

  // error and clamp
  assign error         = $signed({3'd0, sum, 16'd0}) - expected;
  assign error_clamped = (error > $signed(40'd1 << 29))  ? $signed(40'd1 << 29) :
                         (error < -$signed(40'd1 << 29)) ? -$signed(40'd1 << 29) : error;

  // product
  // Only the bits from 2^23 up are kept. The rounding adds at least 2^23 before a shift of 24 or
  // more, so the bits below cannot carry into the result.
  assign correction_full = Product'(error_q) * $signed({1'b0, inverse_q});

  // rounding and word
  always_comb begin
    unique case (phase_q)
      Divide:  correction = (product_q + KeptBits'(4)) >>> 3;
      First:   correction = (product_q + KeptBits'(1)) >>> 1;
      default: correction = (product_q + KeptBits'(2)) >>> 2;
    endcase
  end

  assign correction_limited = (correction > KeptBits'(32767))  ? KeptBits'(32767) :
                              (correction < -KeptBits'(32767)) ? -KeptBits'(32767) : correction;
  assign word_next          = $signed({3'd0, base}) - 18'(correction_limited);
  assign corrected          = (word_next < 0)          ? 15'd0 :
                              (word_next > 18'sd32767) ? 15'h7fff : word_next[14:0];

  // correction registers
  localparam int unsigned ProductDelay = 13;
  logic [ProductDelay-1:0] product_delay_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      product_delay_q <= '0;
      product_valid_q <= 1'b0;
      error_q         <= '0;
      product_q       <= '0;
    end else begin
      product_delay_q <= (clear_i || start_i) ? '0 : {product_delay_q[ProductDelay-2:0], product_start};
      product_valid_q <= product_delay_q[ProductDelay-1] && !clear_i && !start_i;
      error_q         <= error_clamped[ErrorBits-1:0];
      if (product_start) product_q <= correction_full[Product-1:DroppedBits];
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

    if (kp_done) begin
      kp_d = (kp_quotient > 40'd4095) ? 12'hfff : kp_quotient[11:0];
    end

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

endmodule
