// ----------------------------------------------------------------------------
// loop_filter.sv  gear-shifting PI filter for the fine word
// ----------------------------------------------------------------------------
module loop_filter #(
  parameter int unsigned GearWindow = 32
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        early_i,
  input  logic        run_i,
  input  logic [14:0] word_i,
  input  logic [1:0]  gear_i,
  input  logic [11:0] kp_i,
  input  logic [1:0]  probe_i,
  input  logic [4:0]  dither_i,
  output logic [14:0] word_o,
  output logic [9:0]  code_o,
  output logic [4:0]  dither_o,
  output logic [1:0]  gear_o
);

  typedef enum logic [1:0] {
    GearHold  = 2'd0,
    GearAcq   = 2'd1,
    GearMid   = 2'd2,
    GearTrack = 2'd3
  } gear_e;

  // The integral keeps 11 fraction bits, so every step is kp_i (K_P in 1/16 LSB) shifted.
  localparam int unsigned Frac        = 11;
  localparam int unsigned IntegWidth  = 15 + Frac;
  localparam int unsigned Width       = IntegWidth + 2;
  localparam int unsigned WindowBits  = $clog2(GearWindow);
  localparam int unsigned WindowWidth = IntegWidth + WindowBits;
  localparam int unsigned SettleWidth = WindowWidth + 2;
  localparam int unsigned CountWidth  = WindowBits + 1;

  // A window is balanced with its early density within 50 +- 12.5 %.
  localparam logic [CountWidth-1:0] EarlyLow  = CountWidth'(GearWindow / 2 - GearWindow / 8);
  localparam logic [CountWidth-1:0] EarlyHigh = CountWidth'(GearWindow / 2 + GearWindow / 8);

  localparam logic [IntegWidth-1:0] IntegMax = '1;

  // a candidate word with the DAC code and the next accumulator that the dither gives it
  typedef struct packed {
    logic [9:0]  code;
    logic [4:0]  dither;
    logic [14:0] word;
  } fine_t;

  // ---------------------------------------------------------------- state
  gear_e                  gear_q, gear_d;
  logic [IntegWidth-1:0]  integ_q, integ_d;
  logic [WindowBits-1:0]  window_count_q, window_count_d;
  logic [WindowWidth-1:0] window_sum_q, window_sum_d;
  logic [WindowWidth-1:0] word_sum_q, word_sum_d;
  logic [CountWidth-1:0]  early_count_q, early_count_d;
  logic [IntegWidth-1:0]  reference_q, reference_d;
  logic                   pending_q, pending_d;
  logic                   first_q, first_d;
  logic [IntegWidth-1:0]  load_q, load_d;
  logic [1:0]             probe_q;
  logic [IntegWidth-1:0]  word_sat_q;

  logic signed [Width-1:0]       kp, p_step, i_step, p_late, p_early, i_add, low, high;
  logic signed [Width-1:0]       integ, load, value_late, value_early, value, distance, base;
  logic signed [SettleWidth-1:0] settle_error, settle_limit;
  logic [WindowWidth-1:0]        window_total, word_total;
  logic [IntegWidth-1:0]         integ_step, word_sat;
  logic [CountWidth-1:0]         early_total;
  fine_t                         fine_late, fine_early, fine_held, fine_loop;
  logic                          late, window_done, toward, apply, shifting, balanced, settled;

  // ---------------------------------------------------------------- parameter checks
  if (GearWindow < 32 || GearWindow != (1 << WindowBits)) begin : gen_window_check
    $error("GearWindow must be a power of two of at least 32");
  end

  // ---------------------------------------------------------------- helpers
  function automatic logic [IntegWidth-1:0] saturate(logic signed [Width-1:0] sum);
    if (sum[Width-1]) begin
      return '0;
    end else if (sum[Width-2:IntegWidth] != '0) begin
      return IntegMax;
    end
    return sum[IntegWidth-1:0];
  endfunction

  // The dither adds its carry to the top ten bits and holds the top code rather than wrap.
  function automatic fine_t dither(logic [14:0] word, logic [4:0] accumulator);
    logic [5:0] sum;
    sum = {1'b0, accumulator} + {1'b0, word[4:0]};
    if (sum[5] && word[14:5] != 10'h3ff) begin
      return {word[14:5] + 10'd1, sum[4:0], word};
    end
    return {word[14:5], sum[4:0], word};
  endfunction

  // nearest word, half an LSB rounding up, held within the word's range
  function automatic fine_t fine_word(logic signed [Width-1:0] sum, logic [4:0] accumulator);
    logic signed [Width-Frac:0] rounded;
    logic [14:0]                word;
    rounded = (Width-Frac+1)'($signed(sum[Width-1:Frac])) + (Width-Frac+1)'({1'b0, sum[Frac-1]});
    if (rounded < 0) begin
      word = '0;
    end else if (rounded > 32767) begin
      word = 15'h7fff;
    end else begin
      word = rounded[14:0];
    end
    return dither(word, accumulator);
  endfunction

  // ---------------------------------------------------------------- gear steps
  // K_P is kp_i << 7 in integral units. ACQ steps by 16 K_P and K_P, MID by 4 K_P and K_P/4,
  // TRACK by K_P and K_P/64.
  assign kp = Width'(kp_i) << 7;

  always_comb begin
    unique case (gear_q)
      GearAcq:   {p_step, i_step} = {kp <<< 4, kp};
      GearMid:   {p_step, i_step} = {kp <<< 2, kp >>> 2};
      GearTrack: {p_step, i_step} = {kp, kp >>> 6};
      default:   {p_step, i_step} = '0;
    endcase
  end

  // TRACK's probe moves both candidate words by +-2 K_P.
  always_comb begin
    p_late  = p_step;
    p_early = -p_step;
    if (gear_q == GearTrack) begin
      unique case (probe_q)
        2'b01: begin
          p_late  = p_step + (kp <<< 1);
          p_early = p_step;
        end
        2'b11: begin
          p_late  = -p_step;
          p_early = -p_step - (kp <<< 1);
        end
        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------- fine word
  // One candidate word for each decision, each with its DAC code and next dither accumulator.
  assign late  = ~early_i;
  assign integ = Width'(integ_q);
  assign load  = Width'(load_q);

  assign value_late  = integ + p_late;
  assign value_early = integ + p_early;
  assign value       = late ? value_late : value_early;

  assign fine_late  = fine_word(value_late, dither_i);
  assign fine_early = fine_word(value_early, dither_i);
  assign fine_held  = dither(word_i, dither_i);
  assign fine_loop  = (run_i && gear_q != GearHold) ? (late ? fine_late : fine_early) : fine_held;

  assign word_o   = fine_loop.word;
  assign code_o   = fine_loop.code;
  assign dither_o = fine_loop.dither;
  assign gear_o   = gear_q;

  // ---------------------------------------------------------------- shift
  // A pending shift waits for a decision that pushes towards the loaded mean, for at most one
  // window. It loads the integral with that mean, held within 0 to 16 K_P of the integral in the
  // decision's direction in ACQ and within 8 K_P in MID, and the new gear's steps begin on the
  // next ld. The bounds are shifts of K_P, and either keeps the word's move within 12 K_P.
  assign distance    = load - integ;
  assign window_done = (window_count_q == WindowBits'(GearWindow - 1));
  assign toward      = late ? ~distance[Width-1] : (distance[Width-1] || distance == '0);
  assign apply       = pending_q && (toward || window_done);
  assign shifting    = run_i && apply && (gear_q == GearAcq || gear_q == GearMid);

  always_comb begin
    if (gear_q == GearAcq) begin
      low  = late ? '0 : -(kp <<< 4);
      high = late ? (kp <<< 4) : '0;
    end else begin
      low  = -(kp <<< 3);
      high = kp <<< 3;
    end
  end

  assign base = (distance < low) ? low : (distance > high) ? high : distance;

  // The integral's step and the shift's load share one adder.
  assign i_add      = shifting ? base : (late ? i_step : -i_step);
  assign integ_step = saturate(integ + i_add);

  // ---------------------------------------------------------------- window means
  // The settle test watches the integral, and the shift loads the mean of the whole word, which
  // holds the proportional path's share of the frequency when the decisions are unbalanced. The
  // word enters its sum one ld late, through a register, to keep the candidate's adder and the
  // sum's adder apart.
  // A gear's first window only sets the reference, because its integral starts at the loaded
  // value and cannot move far enough in one balanced window to show an error of a few K_P.
  assign word_sat     = saturate(value);
  assign window_total = window_sum_q + WindowWidth'(integ_q);
  assign word_total   = word_sum_q + WindowWidth'(word_sat_q);

  // Settled when the mean moved less than half the next gear's proportional step: 2 K_P in ACQ
  // and K_P/2 in MID, compared as window sums.
  assign settle_error = SettleWidth'(window_total) - (SettleWidth'(reference_q) << WindowBits);
  assign settle_limit = (gear_q == GearAcq) ? SettleWidth'(kp <<< 1) << WindowBits
                                            : SettleWidth'(kp >>> 1) << WindowBits;

  assign early_total = early_count_q + CountWidth'(early_i);
  assign balanced    = (early_total >= EarlyLow) && (early_total <= EarlyHigh);
  assign settled     = (settle_error < settle_limit) && (settle_error > -settle_limit) && balanced && !first_q;

  // ---------------------------------------------------------------- next state
  always_comb begin
    gear_d         = gear_q;
    integ_d        = integ_q;
    window_count_d = window_count_q;
    window_sum_d   = window_sum_q;
    word_sum_d     = word_sum_q;
    early_count_d  = early_count_q;
    reference_d    = reference_q;
    pending_d      = pending_q;
    first_d        = first_q;
    load_d         = load_q;

    if (!run_i) begin
      gear_d         = gear_e'(gear_i);
      integ_d        = IntegWidth'(word_i) << Frac;
      window_count_d = '0;
      window_sum_d   = '0;
      word_sum_d     = '0;
      early_count_d  = '0;
      reference_d    = IntegWidth'(word_i) << Frac;
      pending_d      = 1'b0;
      first_d        = 1'b1;
    end else begin
      unique case (gear_q)
        GearAcq, GearMid: begin
          integ_d = integ_step;
          if (apply) begin
            gear_d         = GearTrack;
            if (gear_q == GearAcq) begin
              gear_d = GearMid;
            end
            pending_d      = 1'b0;
            first_d        = 1'b1;
            window_count_d = '0;
            window_sum_d   = '0;
            word_sum_d     = '0;
            early_count_d  = '0;
          end else if (pending_q) begin
            window_count_d = window_count_q + 1'b1;
          end else if (window_done) begin
            window_count_d = '0;
            window_sum_d   = '0;
            word_sum_d     = '0;
            early_count_d  = '0;
            reference_d    = IntegWidth'(window_total >> WindowBits);
            first_d        = 1'b0;
            pending_d      = settled;
            load_d         = IntegWidth'(word_total >> WindowBits);
          end else begin
            window_count_d = window_count_q + 1'b1;
            window_sum_d   = window_total;
            word_sum_d     = word_total;
            early_count_d  = early_total;
          end
        end

        GearTrack: begin
          integ_d = integ_step;
        end

        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gear_q         <= GearHold;
      integ_q        <= '0;
      window_count_q <= '0;
      window_sum_q   <= '0;
      word_sum_q     <= '0;
      early_count_q  <= '0;
      reference_q    <= '0;
      pending_q      <= 1'b0;
      first_q        <= 1'b1;
      load_q         <= '0;
      probe_q        <= 2'b00;
      word_sat_q     <= '0;
    end else begin
      gear_q         <= gear_d;
      integ_q        <= integ_d;
      window_count_q <= window_count_d;
      window_sum_q   <= window_sum_d;
      word_sum_q     <= word_sum_d;
      early_count_q  <= early_count_d;
      reference_q    <= reference_d;
      pending_q      <= pending_d;
      first_q        <= first_d;
      load_q         <= load_d;
      probe_q        <= probe_i;
      word_sat_q     <= word_sat;
    end
  end

endmodule
