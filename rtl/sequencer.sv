// ----------------------------------------------------------------------------
// sequencer.sv  start-up sequence from bias to tracking
// ----------------------------------------------------------------------------
module sequencer #(
  parameter int unsigned BiasCycles = 75,
  parameter int unsigned AlignHold  = 4,
  parameter int unsigned AlignWait  = 4
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       restart_i,
  input  logic       ref_lost_i,
  input  logic       band_done_i,
  input  logic       fll_done_i,
  input  logic       track_i,
  output logic [2:0] state_o,
  output logic       bias_en_o,
  output logic       dco_fast_o,
  output logic       mmd_rst_o,
  output logic       pre_rst_o,
  output logic       band_start_o,
  output logic       fll_start_o,
  output logic       run_o,
  output logic       apply_o
);

  typedef enum logic [2:0] {
    Off     = 3'd0,
    Bias    = 3'd1,
    Band    = 3'd2,
    Fll     = 3'd3,
    Align   = 3'd4,
    Acquire = 3'd5,
    Track   = 3'd6
  } state_e;

  localparam int unsigned TimerBits = $clog2(BiasCycles + AlignHold + AlignWait + 1);

  state_e               state_q, state_d;
  logic [TimerBits-1:0] timer_q, timer_d;
  logic                 counting_q, counting_d;
  logic                 band_start_q, band_start_d, fll_start_q, fll_start_d, apply_q, apply_d;
  logic                 running;

  assign running = (state_q == Acquire) || (state_q == Track);

  // ---------------------------------------------------------------- next state
  always_comb begin
    state_d      = state_q;
    timer_d      = timer_q;
    counting_d   = counting_q;
    band_start_d = 1'b0;
    fll_start_d  = 1'b0;
    apply_d      = 1'b0;

    unique case (state_q)
      Off: begin
        counting_d = 1'b0;
        if (enable_i) begin
          state_d = Bias;
          timer_d = '0;
          apply_d = 1'b1;
        end
      end

      Bias: begin
        timer_d = timer_q + 1'b1;
        if (ref_lost_i) begin
          timer_d = '0;
        end else if (timer_q == TimerBits'(BiasCycles - 1)) begin
          state_d      = Band;
          timer_d      = '0;
          counting_d   = 1'b1;
          band_start_d = 1'b1;
        end
      end

      Band: begin
        if (band_done_i) begin
          state_d     = Fll;
          fll_start_d = 1'b1;
        end
      end

      Fll: begin
        if (fll_done_i) begin
          state_d = Align;
          timer_d = '0;
        end
      end

      Align: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerBits'(AlignHold + AlignWait - 1)) begin
          state_d = Acquire;
        end
      end

      Acquire, Track: begin
        state_d = Acquire;
        if (track_i) begin
          state_d = Track;
        end
      end

      default: state_d = Off;
    endcase

    // A restart or a returning reference applies the channel and starts again from BIAS.
    if (state_q != Off && (restart_i || (ref_lost_i && state_q != Bias))) begin
      state_d = Bias;
      timer_d = '0;
      apply_d = 1'b1;
    end
    if (!enable_i) begin
      state_d = Off;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Off;
      timer_q      <= '0;
      counting_q   <= 1'b0;
      band_start_q <= 1'b0;
      fll_start_q  <= 1'b0;
      apply_q      <= 1'b0;
    end else begin
      state_q      <= state_d;
      timer_q      <= timer_d;
      counting_q   <= counting_d;
      band_start_q <= band_start_d;
      fll_start_q  <= fll_start_d;
      apply_q      <= apply_d;
    end
  end

  // ---------------------------------------------------------------- outputs
  // The prescaler and divider run on from the first BAND, so that clk_pre and clk_ld keep
  // clocking their domains through a restart. The divider restarts on a reference edge in ALIGN.
  assign state_o      = state_q;
  assign bias_en_o    = (state_q != Off);
  assign dco_fast_o   = (state_q == Bias) || (state_q == Band);
  assign pre_rst_o    = !counting_q;
  assign mmd_rst_o    = !counting_q || ((state_q == Align) && (timer_q < TimerBits'(AlignHold)));
  assign band_start_o = band_start_q;
  assign fll_start_o  = fll_start_q;
  assign run_o        = running;
  assign apply_o      = apply_q;

endmodule
