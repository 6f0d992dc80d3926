// ----------------------------------------------------------------------------
// band_search.sv  binary search of the DCO capacitor bank
// ----------------------------------------------------------------------------
module band_search #(
  parameter int unsigned CountWidth   = 20,
  parameter int unsigned SettleCycles = 8,
  parameter int unsigned CountCycles  = 32
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  clear_i,
  input  logic                  start_i,
  input  logic [CountWidth-1:0] count_i,
  input  logic [20:0]           n_total_i,
  output logic [5:0]            band_o,
  output logic                  done_o
);

  typedef enum logic [1:0] {
    Idle   = 2'd0,
    Settle = 2'd1,
    Count  = 2'd2
  } step_e;

  localparam int unsigned TimerBits = $clog2(SettleCycles + CountCycles + 1);
  localparam int unsigned Shift     = 16 - $clog2(CountCycles);

  if (CountCycles != (1 << $clog2(CountCycles))) begin : gen_window_check
    $error("CountCycles must be a power of two");
  end

  step_e                 step_q, step_d;
  logic [TimerBits-1:0]  timer_q, timer_d;
  logic [5:0]            band_q, band_d;
  logic [5:0]            bit_q, bit_d;
  logic [CountWidth-1:0] start_count_q, start_count_d, counted;
  logic                  done_q, done_d, fast;

  // ---------------------------------------------------------------- comparison
  // The window holds CountCycles x N_total DCO cycles at the target. A higher band code is slower.
  assign counted = count_i - start_count_q;
  assign fast    = ({11'd0, counted} << Shift) > {10'd0, n_total_i};

  // ---------------------------------------------------------------- search
  always_comb begin
    step_d        = step_q;
    timer_d       = timer_q;
    band_d        = band_q;
    bit_d         = bit_q;
    start_count_d = start_count_q;
    done_d        = 1'b0;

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
        if (timer_q == TimerBits'(CountCycles - 1)) begin
          timer_d = '0;
          if (!fast) begin
            band_d = band_q & ~bit_q;
          end
          if (bit_q[0]) begin
            step_d = Idle;
            done_d = 1'b1;
          end else begin
            step_d = Settle;
            bit_d  = bit_q >> 1;
            band_d = (fast ? band_q : band_q & ~bit_q) | (bit_q >> 1);
          end
        end
      end

      default: step_d = Idle;
    endcase

    if (start_i) begin
      step_d  = Settle;
      timer_d = '0;
      bit_d   = 6'b100000;
      band_d  = 6'b100000;
    end
    if (clear_i) begin
      step_d = Idle;
      band_d = 6'b100000;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      step_q        <= Idle;
      timer_q       <= '0;
      band_q        <= 6'b100000;
      bit_q         <= 6'b100000;
      start_count_q <= '0;
      done_q        <= 1'b0;
    end else begin
      step_q        <= step_d;
      timer_q       <= timer_d;
      band_q        <= band_d;
      bit_q         <= bit_d;
      start_count_q <= start_count_d;
      done_q        <= done_d;
    end
  end

  assign band_o = band_q;
  assign done_o = done_q;

endmodule
