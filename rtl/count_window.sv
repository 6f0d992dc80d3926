// ----------------------------------------------------------------------------
// count_window.sv  settle, then count DCO cycles over a window
// ----------------------------------------------------------------------------
module count_window #(
  parameter int unsigned CountWidth   = 20,
  parameter int unsigned SettleCycles = 8,
  parameter int unsigned TimerBits    = 9
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  clear_i,
  input  logic                  start_i,
  input  logic [TimerBits-1:0]  window_i,
  input  logic [CountWidth-1:0] count_i,
  output logic                  done_o,
  output logic                  busy_o,
  output logic [CountWidth-1:0] counted_o
);

  typedef enum logic [1:0] {
    Idle   = 2'd0,
    Settle = 2'd1,
    Count  = 2'd2
  } step_e;

  if (SettleCycles < 1 || SettleCycles > (1 << TimerBits)) begin : gen_settle_check
    $error("SettleCycles must lie between 1 and 2^TimerBits");
  end

  step_e                 step_q, step_d;
  logic [TimerBits-1:0]  timer_q, timer_d;
  logic [CountWidth-1:0] start_count_q, start_count_d;

  // The owner acts on the count in the window's last cycle and may start the next one there.
  assign done_o    = (step_q == Count) && (timer_q == window_i - 1'b1);
  assign counted_o = count_i - start_count_q;
  assign busy_o    = (step_q != Idle);

  // ---------------------------------------------------------------- steps
  always_comb begin
    step_d        = step_q;
    timer_d       = timer_q;
    start_count_d = start_count_q;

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
        if (done_o) begin
          step_d  = Idle;
          timer_d = '0;
        end
      end

      default: step_d = Idle;
    endcase

    if (start_i) begin
      step_d  = Settle;
      timer_d = '0;
    end
    if (clear_i) begin
      step_d  = Idle;
      timer_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      step_q        <= Idle;
      timer_q       <= '0;
      start_count_q <= '0;
    end else begin
      step_q        <= step_d;
      timer_q       <= timer_d;
      start_count_q <= start_count_d;
    end
  end

endmodule
