// ----------------------------------------------------------------------------
// loop_filter.sv  gear-shifting PI filter for the fine word
// ----------------------------------------------------------------------------
module loop_filter #(
  parameter logic [14:0] FinePreset     = 15'd16384,
  parameter int unsigned GearWindow     = 32,
  parameter int unsigned GearMaxWindows = 2,
  parameter int unsigned HoldCycles     = 8
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        early_i,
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
  localparam int unsigned MaxBits     = $clog2(GearMaxWindows);
  localparam int unsigned IndexBits   = (MaxBits > 0) ? MaxBits : 1;
  localparam int unsigned GearWidth   = IntegWidth + MaxBits;
  localparam int unsigned HoldBits    = (HoldCycles > 0) ? $clog2(HoldCycles + 1) : 1;

  localparam logic signed [Width-1:0] IntegMax = Width'((64'd1 << IntegWidth) - 64'd1);
  localparam logic signed [Width-1:0] WordMax  = Width'(32767);
  localparam logic signed [Width-1:0] Half     = Width'(64'd1 << (Frac - 1));

  // ---------------------------------------------------------------- parameter checks
  if (GearWindow < 2 || GearWindow != (1 << WindowBits)) begin : gen_window_check
    $error("GearWindow must be a power of two");
  end
  if (GearMaxWindows != (1 << MaxBits)) begin : gen_max_check
    $error("GearMaxWindows must be a power of two");
  end

  // ---------------------------------------------------------------- state
  gear_e                   gear_q, gear_d;
  logic [HoldBits-1:0]     hold_count_q, hold_count_d;
  logic [IntegWidth-1:0]   integ_q, integ_d;
  logic [WindowBits-1:0]   window_count_q, window_count_d;
  logic [WindowWidth-1:0]  window_sum_q, window_sum_d;
  logic [WindowWidth-1:0]  word_sum_q, word_sum_d;
  logic [IndexBits-1:0]    window_index_q, window_index_d;
  logic [IntegWidth-1:0]   reference_q, reference_d;
  logic [GearWidth-1:0]    gear_sum_q, gear_sum_d;
  logic                    pending_q, pending_d;
  logic [IntegWidth-1:0]   load_q, load_d;

  logic signed [Width-1:0] kp, twelve_kp;
  logic signed [Width-1:0] p_step, i_step, p_next, i_next, settle_limit;
  logic signed [Width-1:0] integ, load, shift_centre, shift_low, shift_high, load_clamped;
  logic signed [Width-1:0] base, p_used, i_used, word_full, word_round, integ_full;
  logic signed [Width-1:0] window_mean, reference, moved;
  logic [WindowWidth-1:0]  window_total, word_total;
  logic [GearWidth-1:0]    gear_total;
  logic [IntegWidth-1:0]   integ_sat, word_sat, load_sat, estimate_mean, gear_mean, window_mean_bits;
  logic                    late, toward, wait_done, apply, settled;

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
  assign toward    = late ? (load >= integ) : (load <= integ);
  assign wait_done = (window_count_q == WindowBits'(GearWindow - 1));
  assign apply     = pending_q & (toward | wait_done);

  // ---------------------------------------------------------------- fine word
  assign base       = apply ? load_clamped : integ;
  assign p_used     = apply ? p_next : p_step;
  assign i_used     = apply ? i_next : i_step;
  assign word_full  = late ? base + p_used : base - p_used;
  assign integ_full = late ? base + i_used : base - i_used;
  assign word_round = (word_full + Half) >>> Frac;

  assign word_o = (word_round < 0)       ? '0 :
                  (word_round > WordMax) ? 15'h7fff : word_round[14:0];
  assign gear_o = gear_q;

  assign integ_sat = saturate(integ_full);
  assign word_sat  = saturate(word_full);
  assign load_sat  = saturate(load_clamped);

  // ---------------------------------------------------------------- window means
  // The settle test watches the integral. The value loaded out of MID is the mean of the whole
  // word, because the integral's mean leaves out the proportional share, which is up to a
  // whole K_P there when the decisions are unbalanced.
  assign window_total     = window_sum_q + WindowWidth'(integ_q);
  assign word_total       = word_sum_q + WindowWidth'(word_sat);
  assign window_mean      = Width'(window_total >> WindowBits);
  assign window_mean_bits = IntegWidth'(window_total >> WindowBits);
  assign reference        = Width'(reference_q);
  assign moved            = (window_mean > reference) ? window_mean - reference
                                                      : reference - window_mean;
  assign settled          = (moved < settle_limit);
  assign estimate_mean    = (gear_q == GearMid) ? IntegWidth'(word_total >> WindowBits)
                                                : window_mean_bits;
  assign gear_total       = gear_sum_q + GearWidth'(estimate_mean);
  assign gear_mean        = IntegWidth'(gear_total >> MaxBits);

  // ---------------------------------------------------------------- next state
  always_comb begin
    gear_d         = gear_q;
    hold_count_d   = hold_count_q;
    integ_d        = integ_q;
    window_count_d = window_count_q;
    window_sum_d   = window_sum_q;
    word_sum_d     = word_sum_q;
    window_index_d = window_index_q;
    reference_d    = reference_q;
    gear_sum_d     = gear_sum_q;
    pending_d      = pending_q;
    load_d         = load_q;

    unique case (gear_q)
      GearHold: begin
        hold_count_d = hold_count_q + 1'b1;
        if (hold_count_q == HoldBits'(HoldCycles)) begin
          gear_d = GearAcq;
        end
      end

      GearAcq, GearMid: begin
        integ_d = integ_sat;
        if (apply) begin
          gear_d = GearTrack;
          if (gear_q == GearAcq) begin
            gear_d = GearMid;
          end
          pending_d      = 1'b0;
          window_count_d = '0;
          window_sum_d   = '0;
          word_sum_d     = '0;
          window_index_d = '0;
          gear_sum_d     = '0;
          reference_d    = load_sat;
        end else if (pending_q) begin
          window_count_d = window_count_q + 1'b1;
        end else if (wait_done) begin
          window_count_d = '0;
          window_sum_d   = '0;
          word_sum_d     = '0;
          if (settled) begin
            pending_d = 1'b1;
            load_d    = estimate_mean;
          end else if (window_index_q == IndexBits'(GearMaxWindows - 1)) begin
            pending_d = 1'b1;
            load_d    = gear_mean;
          end else begin
            reference_d    = window_mean_bits;
            gear_sum_d     = gear_total;
            window_index_d = window_index_q + 1'b1;
          end
        end else begin
          window_count_d = window_count_q + 1'b1;
          window_sum_d   = window_total;
          word_sum_d     = word_total;
        end
      end

      GearTrack: begin
        integ_d = integ_sat;
      end

      default: ;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gear_q         <= (HoldCycles == 0) ? GearAcq : GearHold;
      hold_count_q   <= '0;
      integ_q        <= IntegWidth'(FinePreset) << Frac;
      window_count_q <= '0;
      window_sum_q   <= '0;
      word_sum_q     <= '0;
      window_index_q <= '0;
      reference_q    <= IntegWidth'(FinePreset) << Frac;
      gear_sum_q     <= '0;
      pending_q      <= 1'b0;
      load_q         <= '0;
    end else begin
      gear_q         <= gear_d;
      hold_count_q   <= hold_count_d;
      integ_q        <= integ_d;
      window_count_q <= window_count_d;
      window_sum_q   <= window_sum_d;
      word_sum_q     <= word_sum_d;
      window_index_q <= window_index_d;
      reference_q    <= reference_d;
      gear_sum_q     <= gear_sum_d;
      pending_q      <= pending_d;
      load_q         <= load_d;
    end
  end

endmodule
