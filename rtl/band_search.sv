// ----------------------------------------------------------------------------
// band_search.sv  binary search of the DCO capacitor bank
// ----------------------------------------------------------------------------
module band_search #(
  parameter int unsigned CountWidth   = 20,
  parameter int unsigned SettleCycles = 6,
  parameter int unsigned CountCycles  = 32
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  clear_i,
  input  logic                  start_i,
  input  logic [CountWidth-1:0] count_i,
  input  logic [20:0]           n_total_i,
  output logic [5:0]            band_o,
  output logic                  done_o,
  output logic                  busy_o
);

  localparam int unsigned TimerBits = $clog2(CountCycles + 1);
  localparam int unsigned Shift     = 16 - $clog2(CountCycles);

  if (CountCycles != (1 << $clog2(CountCycles))) begin : gen_window_check
    $error("CountCycles must be a power of two");
  end

  logic [5:0]            band_q, band_d, bit_q, bit_d, kept;
  logic [CountWidth-1:0] counted;
  logic                  done_q, done_d, fast, window_done, window_busy, window_start;

  // ---------------------------------------------------------------- count
  // Six settle cycles cover the count's 3-cycle lag and up to 1.9 cycles before the model's DCO
  // takes a new bank, at the next ld and after the DAC's settling (slowest at ss, far below the
  // target).
  count_window #(
    .CountWidth   (CountWidth),
    .SettleCycles (SettleCycles),
    .TimerBits    (TimerBits)
  ) u_window (
    .clk_i     (clk_i),
    .rst_ni    (rst_ni),
    .clear_i   (clear_i),
    .start_i   (window_start),
    .window_i  (TimerBits'(CountCycles)),
    .count_i   (count_i),
    .done_o    (window_done),
    .busy_o    (window_busy),
    .counted_o (counted)
  );

  // ---------------------------------------------------------------- comparison
  // The window holds CountCycles x N_total DCO cycles at the target. A higher band code is slower.
  assign fast = ({11'd0, counted} << Shift) > {10'd0, n_total_i};
  assign kept = fast ? band_q : (band_q & ~bit_q);

  // ---------------------------------------------------------------- search
  always_comb begin
    band_d       = band_q;
    bit_d        = bit_q;
    done_d       = 1'b0;
    window_start = 1'b0;

    if (window_done) begin
      if (bit_q[0]) begin
        band_d = kept;
        done_d = 1'b1;
      end else begin
        band_d       = kept | (bit_q >> 1);
        bit_d        = bit_q >> 1;
        window_start = 1'b1;
      end
    end

    if (start_i) begin
      bit_d        = 6'b100000;
      band_d       = 6'b100000;
      window_start = 1'b1;
    end
    if (clear_i) begin
      band_d = 6'b100000;
      done_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      band_q <= 6'b100000;
      bit_q  <= 6'b100000;
      done_q <= 1'b0;
    end else begin
      band_q <= band_d;
      bit_q  <= bit_d;
      done_q <= done_d;
    end
  end

  // Every flip-flop holds while this is low and no start or clear comes.
  assign band_o = band_q;
  assign done_o = done_q;
  assign busy_o = window_busy || done_q;

endmodule
