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

  // The integral keeps 11 fraction bits so that K_P/128 is exact with K_P in 1/16 LSB.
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

  localparam logic [IntegWidth-1:0]   IntegMax = '1;
  localparam logic signed [Width-1:0] Half     = Width'(64'd1 << (Frac - 1));

  // 12 K_P, the furthest a shift moves the word against the old gear, in units of kp_i
  localparam int Shift = 1536;

  localparam int unsigned KpWidth = 24;

  // The step factors below are kept as the odd multiples of kp_i, registered, times a power of two.
  typedef struct packed {
    logic [KpWidth-1:0] x1, x3, x7, x9, x15, x97, x575, x961;
  } multiples_t;

  // Each sum that a decision selects is a register plus one of these constants, so that a single
  // carry chain lies between a decision and the word and integral it sets.
  typedef struct packed {
    logic signed [Width-1:0]       word_keep_late,   word_keep_early;
    logic signed [Width-1:0]       word_ahead_late,  word_ahead_early;
    logic signed [Width-1:0]       word_behind_late, word_behind_early;
    logic signed [Width-1:0]       word_load_late,   word_load_early;
    logic signed [Width-1:0]       p_step;
    logic signed [Width-1:0]       i_keep, i_ahead, i_behind, i_load;
    logic signed [Width-1:0]       ahead_neg, behind_neg;
    logic signed [SettleWidth-1:0] margin_low, margin_high;
  } steps_t;

  // a candidate word with the DAC code and the next accumulator that the dither gives it
  typedef struct packed {
    logic [9:0]  code;
    logic [4:0]  dither;
    logic [14:0] word;
  } fine_t;

  // ---------------------------------------------------------------- state
  gear_e                   gear_q, gear_d;
  steps_t                  steps_q, steps_d;
  multiples_t              multiples_q, multiples_d;
  logic [KpWidth-1:0]      kp_wide;
  logic [IntegWidth-1:0]   integ_q, integ_d;
  logic [WindowBits-1:0]   window_count_q, window_count_d;
  logic [WindowWidth-1:0]  window_sum_q, window_sum_d;
  logic [WindowWidth-1:0]  word_sum_q, word_sum_d;
  logic [CountWidth-1:0]   early_count_q, early_count_d;
  logic [IntegWidth-1:0]   reference_q, reference_d;
  logic                    pending_q, pending_d;
  logic                    first_q, first_d;
  logic [IntegWidth-1:0]   load_q, load_d;

  steps_t                        steps_acq, steps_mid, steps_track, steps_entry, steps_now, steps_next;
  logic signed [Width-1:0]       integ, load;
  logic signed [Width-1:0]       lead_ahead_late, lead_ahead_early, lead_behind_late, lead_behind_early;
  logic signed [Width-1:0]       keep_late, keep_early;
  logic signed [SettleWidth-1:0] reference_scaled, settle_low, settle_high, total_late, total_early;
  logic [WindowWidth-1:0]        window_total, word_total, word_total_late, word_total_early;
  logic [WindowWidth-1:0]        word_ceiling;
  logic [CountWidth-1:0]         early_total;
  fine_t                         fine_keep_late, fine_keep_early, fine_ahead_late, fine_ahead_early;
  fine_t                         fine_behind_late, fine_behind_early, fine_load_late, fine_load_early;
  fine_t                         fine_late, fine_early, fine_held, fine_loop;
  logic [IntegWidth-1:0]         integ_keep_late, integ_keep_early, integ_ahead_late, integ_ahead_early;
  logic [IntegWidth-1:0]         integ_behind_late, integ_behind_early, integ_load_late, integ_load_early;
  logic [IntegWidth-1:0]         integ_late, integ_early, integ_sat, window_mean_bits, word_mean_bits;
  logic                          late, running, window_done, apply_late, apply_early, apply;
  logic                          ahead_late, ahead_early, behind_late, behind_early;
  logic                          balanced, settled;

  // ---------------------------------------------------------------- parameter checks
  if (GearWindow < 32 || GearWindow != (1 << WindowBits)) begin : gen_window_check
    $error("GearWindow must be a power of two of at least 32");
  end

  // ---------------------------------------------------------------- helpers
  function automatic logic [IntegWidth-1:0] saturate(logic signed [Width-1:0] value);
    if (value[Width-1]) begin
      return '0;
    end else if (value[Width-2:IntegWidth] != '0) begin
      return IntegMax;
    end
    return value[IntegWidth-1:0];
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

  // The sums carry half an LSB, so the rounded word is a bit select.
  function automatic fine_t fine_word(logic signed [Width-1:0] value, logic [4:0] accumulator);
    logic signed [Width-Frac-1:0] rounded;
    logic [14:0]                  word;
    rounded = value[Width-1:Frac];
    if (rounded < 0) begin
      word = '0;
    end else if (rounded > 32767) begin
      word = 15'h7fff;
    end else begin
      word = rounded[14:0];
    end
    return dither(word, accumulator);
  endfunction

  // a + b + c + carry through one carry-save row and one carry chain
  function automatic logic signed [Width-1:0] sum3(logic signed [Width-1:0] a, logic signed [Width-1:0] b,
                                                   logic signed [Width-1:0] c, logic carry);
    logic [Width-1:0] bits, carries;
    bits    = a ^ b ^ c;
    carries = (a & b) | (a & c) | (b & c);
    return bits + {carries[Width-2:0], carry};
  endfunction

  function automatic logic signed [SettleWidth-1:0] sum3_wide(
      logic signed [SettleWidth-1:0] a, logic signed [SettleWidth-1:0] b,
      logic signed [SettleWidth-1:0] c, logic carry);
    logic [SettleWidth-1:0] bits, carries;
    bits    = a ^ b ^ c;
    carries = (a & b) | (a & c) | (b & c);
    return bits + {carries[SettleWidth-2:0], carry};
  endfunction

  function automatic logic signed [SettleWidth-1:0] sum4_wide(
      logic signed [SettleWidth-1:0] a, logic signed [SettleWidth-1:0] b,
      logic signed [SettleWidth-1:0] c, logic signed [SettleWidth-1:0] d, logic carry);
    logic [SettleWidth-1:0] bits, carries, row_bits, row_majority, row_carries;
    row_bits     = a ^ b ^ c;
    row_majority = (a & b) | (a & c) | (b & c);
    row_carries  = {row_majority[SettleWidth-2:0], carry};
    bits         = row_bits ^ row_carries ^ d;
    carries      = (row_bits & row_carries) | (row_bits & d) | (row_carries & d);
    return bits + {carries[SettleWidth-2:0], 1'b0};
  endfunction

  // kp_i times a factor, from the registered odd multiples of kp_i and a shift
  function automatic logic signed [Width-1:0] times_kp(multiples_t multiples, int factor);
    int                      magnitude, shift;
    logic [KpWidth-1:0]      odd;
    logic signed [Width-1:0] product;
    magnitude = (factor < 0) ? -factor : factor;
    shift     = 0;
    for (int index = 0; index < 12; index++) begin
      if (magnitude != 0 && magnitude % 2 == 0) begin
        magnitude = magnitude / 2;
        shift     = shift + 1;
      end
    end
    unique case (magnitude)
      1:       odd = multiples.x1;
      3:       odd = multiples.x3;
      7:       odd = multiples.x7;
      9:       odd = multiples.x9;
      15:      odd = multiples.x15;
      97:      odd = multiples.x97;
      575:     odd = multiples.x575;
      961:     odd = multiples.x961;
      default: odd = '0;
    endcase
    product = Width'(odd) << shift;
    return (factor < 0) ? -product : product;
  endfunction

  // ---------------------------------------------------------------- gear steps
  // Both acquisition gears keep K_I at a sixteenth of their proportional step, and TRACK at a
  // sixty-fourth. The factors are in units of kp_i, which is K_P/128 in integral units.
  function automatic steps_t gear_steps(multiples_t multiples, gear_e gear, logic [1:0] probe);
    steps_t steps;
    int     p_step, i_step, p_next, i_next, limit, centre, shift;
    unique case (gear)
      GearAcq:   {p_step, i_step, p_next, i_next, limit} = {32'd2048, 32'd128, 32'd512, 32'd32, 32'd256};
      GearMid:   {p_step, i_step, p_next, i_next, limit} = {32'd512,  32'd32,  32'd128, 32'd2,  32'd64};
      GearTrack: {p_step, i_step, p_next, i_next, limit} = {32'd128,  32'd2,   32'd0,   32'd0,  32'd0};
      default:   {p_step, i_step, p_next, i_next, limit} = '0;
    endcase
    centre = p_step - p_next;
    shift  = (gear == GearAcq || gear == GearMid) ? Shift : 0;

    steps.word_keep_late    = Half + times_kp(multiples, p_step);
    steps.word_keep_early   = Half - times_kp(multiples, p_step);
    steps.word_ahead_late   = Half + times_kp(multiples, p_step + shift);
    steps.word_ahead_early  = Half - times_kp(multiples, p_step + shift);
    steps.word_behind_late  = Half + times_kp(multiples, p_step - shift);
    steps.word_behind_early = Half - times_kp(multiples, p_step - shift);
    steps.word_load_late    = Half + times_kp(multiples, p_next);
    steps.word_load_early   = Half - times_kp(multiples, p_next);
    steps.p_step            = times_kp(multiples, p_step);
    steps.i_keep            = times_kp(multiples, i_step);
    steps.i_ahead           = times_kp(multiples, centre + i_next + shift);
    steps.i_behind          = times_kp(multiples, centre + i_next - shift);
    steps.i_load            = times_kp(multiples, i_next);
    steps.ahead_neg         = ~times_kp(multiples, centre + shift);
    steps.behind_neg        = times_kp(multiples, shift - centre);
    steps.margin_low        = SettleWidth'(times_kp(multiples, limit)) * GearWindow
                              - SettleWidth'(GearWindow);
    steps.margin_high       = -SettleWidth'(times_kp(multiples, limit)) * GearWindow;

    // TRACK's probe moves both candidate words by +-2 K_P
    if (gear == GearTrack) begin
      unique case (probe)
        2'b01: begin
          steps.word_keep_late  = Half + times_kp(multiples, 3 * p_step);
          steps.word_keep_early = Half + times_kp(multiples, p_step);
        end
        2'b11: begin
          steps.word_keep_late  = Half - times_kp(multiples, p_step);
          steps.word_keep_early = Half - times_kp(multiples, 3 * p_step);
        end
        default: ;
      endcase
    end
    return steps;
  endfunction

  assign kp_wide     = KpWidth'(kp_i);
  assign multiples_d = {kp_wide, kp_wide * KpWidth'(3), kp_wide * KpWidth'(7), kp_wide * KpWidth'(9),
                        kp_wide * KpWidth'(15), kp_wide * KpWidth'(97), kp_wide * KpWidth'(575),
                        kp_wide * KpWidth'(961)};

  assign steps_acq   = gear_steps(multiples_q, GearAcq, 2'b00);
  assign steps_mid   = gear_steps(multiples_q, GearMid, 2'b00);
  assign steps_track = gear_steps(multiples_q, GearTrack, probe_i);

  assign steps_next  = (gear_q == GearAcq) ? steps_mid : steps_track;

  always_comb begin
    unique case (gear_q)
      GearAcq:   steps_now = steps_acq;
      GearMid:   steps_now = steps_mid;
      GearTrack: steps_now = steps_track;
      default:   steps_now = '0;
    endcase
  end

  always_comb begin
    unique case (gear_e'(gear_i))
      GearAcq:   steps_entry = steps_acq;
      GearMid:   steps_entry = steps_mid;
      GearTrack: steps_entry = steps_track;
      default:   steps_entry = '0;
    endcase
  end

  // ---------------------------------------------------------------- shift
  assign late    = ~early_i;
  assign integ   = Width'(integ_q);
  assign load    = Width'(load_q);
  assign running = run_i && (gear_q == GearAcq || gear_q == GearMid);

  // The shift centre lies d = P_step - P_next beyond the integral in the decision's direction.
  // The load is clamped to 12 K_P about it, ahead when it leads the integral by more than
  // d + 12 K_P and behind when it leads by less than d - 12 K_P.
  assign lead_ahead_late   = sum3(load, ~integ, steps_q.ahead_neg, 1'b1);
  assign lead_ahead_early  = sum3(integ, ~load, steps_q.ahead_neg, 1'b1);
  assign lead_behind_late  = sum3(load, ~integ, steps_q.behind_neg, 1'b1);
  assign lead_behind_early = sum3(integ, ~load, steps_q.behind_neg, 1'b1);

  assign ahead_late   = ~lead_ahead_late[Width-1];
  assign ahead_early  = ~lead_ahead_early[Width-1];
  assign behind_late  = lead_behind_late[Width-1];
  assign behind_early = lead_behind_early[Width-1];

  // A pending shift waits for a decision that pushes towards the mean, for at most one window.
  assign window_done = (window_count_q == WindowBits'(GearWindow - 1));
  assign apply_late  = pending_q & ((load_q >= integ_q) | window_done);
  assign apply_early = pending_q & ((load_q <= integ_q) | window_done);
  assign apply       = late ? apply_late : apply_early;

  // ---------------------------------------------------------------- fine word and integral
  // Both decisions are worked out in full and the decision only picks one at the end, so that its
  // wide fan-out is not in series with the adders. Each candidate word also gets its DAC code from
  // the dither's accumulator, and the next accumulator, so that the dither's adder is not in series
  // with the pick either.
  assign fine_keep_late     = fine_word(integ + steps_q.word_keep_late, dither_i);
  assign fine_keep_early    = fine_word(integ + steps_q.word_keep_early, dither_i);
  assign fine_ahead_late    = fine_word(integ + steps_q.word_ahead_late, dither_i);
  assign fine_ahead_early   = fine_word(integ + steps_q.word_ahead_early, dither_i);
  assign fine_behind_late   = fine_word(integ + steps_q.word_behind_late, dither_i);
  assign fine_behind_early  = fine_word(integ + steps_q.word_behind_early, dither_i);
  assign fine_load_late     = fine_word(load + steps_q.word_load_late, dither_i);
  assign fine_load_early    = fine_word(load + steps_q.word_load_early, dither_i);

  assign integ_keep_late    = saturate(integ + steps_q.i_keep);
  assign integ_keep_early   = saturate(integ - steps_q.i_keep);
  assign integ_ahead_late   = saturate(integ + steps_q.i_ahead);
  assign integ_ahead_early  = saturate(integ - steps_q.i_ahead);
  assign integ_behind_late  = saturate(integ + steps_q.i_behind);
  assign integ_behind_early = saturate(integ - steps_q.i_behind);
  assign integ_load_late    = saturate(load + steps_q.i_load);
  assign integ_load_early   = saturate(load - steps_q.i_load);

  always_comb begin
    fine_late   = fine_keep_late;
    integ_late  = integ_keep_late;
    fine_early  = fine_keep_early;
    integ_early = integ_keep_early;

    if (apply_late) begin
      if (ahead_late) begin
        fine_late  = fine_ahead_late;
        integ_late = integ_ahead_late;
      end else if (behind_late) begin
        fine_late  = fine_behind_late;
        integ_late = integ_behind_late;
      end else begin
        fine_late  = fine_load_late;
        integ_late = integ_load_late;
      end
    end

    if (apply_early) begin
      if (ahead_early) begin
        fine_early  = fine_ahead_early;
        integ_early = integ_ahead_early;
      end else if (behind_early) begin
        fine_early  = fine_behind_early;
        integ_early = integ_behind_early;
      end else begin
        fine_early  = fine_load_early;
        integ_early = integ_load_early;
      end
    end
  end

  assign integ_sat = late ? integ_late : integ_early;

  assign fine_held = dither(word_i, dither_i);
  assign fine_loop = (run_i && gear_q != GearHold) ? (late ? fine_late : fine_early) : fine_held;

  assign word_o   = fine_loop.word;
  assign code_o   = fine_loop.code;
  assign dither_o = fine_loop.dither;
  assign gear_o = gear_q;

  // ---------------------------------------------------------------- window means
  // The settle test watches the integral, and the shift loads the mean of the whole word, which
  // holds the proportional path's share of the frequency when the decisions are unbalanced.
  // A gear's first window only sets the reference, because its integral starts at the loaded
  // value and cannot move far enough in one balanced window to show an error of a few K_P.
  assign window_total     = window_sum_q + WindowWidth'(integ_q);
  assign window_mean_bits = IntegWidth'(window_total >> WindowBits);

  // The window sum takes the saturated word. Both decisions' sums are formed beside the word.
  assign keep_late    = integ + steps_q.p_step;
  assign keep_early   = integ - steps_q.p_step;
  assign total_late   = sum3_wide(SettleWidth'(word_sum_q), SettleWidth'(integ_q), SettleWidth'(steps_q.p_step),
                                  1'b0);
  assign total_early  = sum3_wide(SettleWidth'(word_sum_q), SettleWidth'(integ_q), ~SettleWidth'(steps_q.p_step),
                                  1'b1);
  assign word_ceiling = word_sum_q + WindowWidth'(IntegMax);

  assign word_total_late  = (keep_late[Width-2:IntegWidth] != '0) ? word_ceiling : total_late[WindowWidth-1:0];
  assign word_total_early = keep_early[Width-1] ? word_sum_q : total_early[WindowWidth-1:0];
  assign word_total       = late ? word_total_late : word_total_early;
  assign word_mean_bits   = IntegWidth'(word_total >> WindowBits);

  // The mean has moved less than the limit when reference - limit < mean < reference + limit,
  // which the window total shows against the reference scaled by the window.
  assign reference_scaled = ~(SettleWidth'(reference_q) << WindowBits);
  assign settle_low       = sum4_wide(SettleWidth'(window_sum_q), SettleWidth'(integ_q), reference_scaled,
                                      steps_q.margin_low, 1'b1);
  assign settle_high      = sum4_wide(SettleWidth'(window_sum_q), SettleWidth'(integ_q), reference_scaled,
                                      steps_q.margin_high, 1'b1);

  assign early_total = early_count_q + CountWidth'(early_i);
  assign balanced    = (early_total >= EarlyLow) && (early_total <= EarlyHigh);
  assign settled     = ~settle_low[SettleWidth-1] && settle_high[SettleWidth-1] && balanced && !first_q;

  // ---------------------------------------------------------------- next state
  // The load takes the mean of every closing window and counts only once pending is set, which
  // keeps the settle test out of its path. The reference is left alone at a shift, because the
  // new gear's first window replaces it before any test.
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
          integ_d = integ_sat;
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
            reference_d    = window_mean_bits;
            first_d        = 1'b0;
            pending_d      = settled;
            load_d         = word_mean_bits;
          end else begin
            window_count_d = window_count_q + 1'b1;
            window_sum_d   = window_total;
            word_sum_d     = word_total;
            early_count_d  = early_total;
          end
        end

        GearTrack: begin
          integ_d = integ_sat;
        end

        default: ;
      endcase
    end
  end

  // The steps are formed again on every ld, which keeps a load enable with hundreds of flops off
  // the shift decision. kp_i holds while run_i is high.
  always_comb begin
    steps_d = steps_now;
    if (!run_i) begin
      steps_d = steps_entry;
    end else if (running && apply) begin
      steps_d = steps_next;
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
    end
  end

  // The steps and kp_i's multiples take no reset, to keep them off the reset net. They are loaded
  // before the filter leaves HOLD, and HOLD does not use them. kp_i must hold for two ld before
  // run_i rises.
  always_ff @(posedge clk_i) begin
    multiples_q <= multiples_d;
    steps_q     <= steps_d;
  end

endmodule
