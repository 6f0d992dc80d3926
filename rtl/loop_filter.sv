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
  output logic [14:0] word_o,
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
  localparam int unsigned Width       = 32;
  localparam int unsigned WindowBits  = $clog2(GearWindow);
  localparam int unsigned WindowWidth = IntegWidth + WindowBits;
  localparam int unsigned CountWidth  = WindowBits + 1;

  // A window is balanced with its early density within 50 +- 12.5 %.
  localparam logic [CountWidth-1:0] EarlyLow  = CountWidth'(GearWindow / 2 - GearWindow / 8);
  localparam logic [CountWidth-1:0] EarlyHigh = CountWidth'(GearWindow / 2 + GearWindow / 8);

  localparam logic signed [Width-1:0] IntegMax = Width'((64'd1 << IntegWidth) - 64'd1);
  localparam logic signed [Width-1:0] WordMax  = Width'(32767);
  localparam logic signed [Width-1:0] Half     = Width'(64'd1 << (Frac - 1));

  // ---------------------------------------------------------------- parameter checks
  if (GearWindow < 32 || GearWindow != (1 << WindowBits)) begin : gen_window_check
    $error("GearWindow must be a power of two of at least 32");
  end

  // ---------------------------------------------------------------- state
  gear_e                   gear_q, gear_d;
  logic [IntegWidth-1:0]   integ_q, integ_d;
  logic [WindowBits-1:0]   window_count_q, window_count_d;
  logic [WindowWidth-1:0]  window_sum_q, window_sum_d;
  logic [WindowWidth-1:0]  word_sum_q, word_sum_d;
  logic [CountWidth-1:0]   early_count_q, early_count_d;
  logic [IntegWidth-1:0]   reference_q, reference_d;
  logic                    pending_q, pending_d;
  logic                    first_q, first_d;
  logic [IntegWidth-1:0]   load_q, load_d;

  logic signed [Width-1:0] kp, twelve_kp;
  logic signed [Width-1:0] p_step, i_step, p_next, i_next, settle_limit;
  logic signed [Width-1:0] integ, load, shift_centre, shift_low, shift_high, load_clamped;
  logic signed [Width-1:0] base, p_used, i_used, word_full, word_round, integ_full;
  logic signed [Width-1:0] window_mean, reference, moved;
  logic [WindowWidth-1:0]  window_total, word_total;
  logic [CountWidth-1:0]   early_total;
  logic [IntegWidth-1:0]   integ_sat, word_sat, load_sat, window_mean_bits, word_mean_bits;
  logic [14:0]             word_loop;
  logic                    late, toward, window_done, apply, balanced, settled;

  function automatic logic [IntegWidth-1:0] saturate(logic signed [Width-1:0] value);
    if (value < 0) begin
      return '0;
    end else if (value > IntegMax) begin
      return IntegMax[IntegWidth-1:0];
    end
    return value[IntegWidth-1:0];
  endfunction

  // ---------------------------------------------------------------- gear steps
  // K_P arrives in 1/16 LSB, so K_P << 7 is K_P in integral units.
  assign kp        = Width'(kp_i) <<< 7;
  assign twelve_kp = (kp <<< 3) + (kp <<< 2);

  // Both acquisition gears keep K_I at a sixteenth of their proportional step.
  always_comb begin
    p_step       = '0;
    i_step       = '0;
    p_next       = '0;
    i_next       = '0;
    settle_limit = '0;
    unique case (gear_q)
      GearAcq: begin
        p_step       = kp <<< 4;
        i_step       = kp;
        p_next       = kp <<< 2;
        i_next       = kp >>> 2;
        settle_limit = kp <<< 1;
      end
      GearMid: begin
        p_step       = kp <<< 2;
        i_step       = kp >>> 2;
        p_next       = kp;
        i_next       = kp >>> 7;
        settle_limit = kp >>> 1;
      end
      GearTrack: begin
        p_step = kp;
        i_step = kp >>> 7;
      end
      default: ;
    endcase
  end

  // ---------------------------------------------------------------- shift
  assign late  = ~early_i;
  assign integ = Width'(integ_q);
  assign load  = Width'(load_q);

  // Clamp the loaded mean so that the word moves by at most 12 K_P against the old gear.
  assign shift_centre = late ? integ + (p_step - p_next) : integ - (p_step - p_next);
  assign shift_low    = shift_centre - twelve_kp;
  assign shift_high   = shift_centre + twelve_kp;
  assign load_clamped = (load < shift_low)  ? shift_low :
                        (load > shift_high) ? shift_high : load;

  // A pending shift waits for a decision that pushes towards the mean, for at most one window.
  assign toward      = late ? (load >= integ) : (load <= integ);
  assign window_done = (window_count_q == WindowBits'(GearWindow - 1));
  assign apply       = pending_q & (toward | window_done);

  // ---------------------------------------------------------------- fine word
  assign base       = apply ? load_clamped : integ;
  assign p_used     = apply ? p_next : p_step;
  assign i_used     = apply ? i_next : i_step;
  assign word_full  = late ? base + p_used : base - p_used;
  assign integ_full = late ? base + i_used : base - i_used;
  assign word_round = (word_full + Half) >>> Frac;
  assign word_loop  = (word_round < 0)       ? '0 :
                      (word_round > WordMax) ? 15'h7fff : word_round[14:0];

  assign word_o = (run_i && gear_q != GearHold) ? word_loop : word_i;
  assign gear_o = gear_q;

  assign integ_sat = saturate(integ_full);
  assign word_sat  = saturate(word_full);
  assign load_sat  = saturate(load_clamped);

  // ---------------------------------------------------------------- window means
  // The settle test watches the integral, and the shift loads the mean of the whole word, which
  // holds the proportional path's share of the frequency when the decisions are unbalanced.
  // A gear's first window only sets the reference, because its integral starts at the loaded
  // value and cannot move far enough in one balanced window to show an error of a few K_P.
  assign window_total     = window_sum_q + WindowWidth'(integ_q);
  assign word_total       = word_sum_q + WindowWidth'(word_sat);
  assign early_total      = early_count_q + CountWidth'(early_i);
  assign window_mean_bits = IntegWidth'(window_total >> WindowBits);
  assign word_mean_bits   = IntegWidth'(word_total >> WindowBits);
  assign window_mean      = Width'(window_mean_bits);
  assign reference        = Width'(reference_q);
  assign moved            = (window_mean > reference) ? window_mean - reference
                                                      : reference - window_mean;
  assign balanced         = (early_total >= EarlyLow) && (early_total <= EarlyHigh);
  assign settled          = (moved < settle_limit) && balanced && !first_q;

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
            reference_d    = load_sat;
          end else if (pending_q) begin
            window_count_d = window_count_q + 1'b1;
          end else if (window_done) begin
            window_count_d = '0;
            window_sum_d   = '0;
            word_sum_d     = '0;
            early_count_d  = '0;
            reference_d    = window_mean_bits;
            first_d        = 1'b0;
            if (settled) begin
              pending_d = 1'b1;
              load_d    = word_mean_bits;
            end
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

endmodule
