// ----------------------------------------------------------------------------
// monitor_counter.sv  DCO count and early density over 1,024 cycles
// ----------------------------------------------------------------------------
module monitor_counter #(
  parameter int unsigned CountWidth = 20,
  parameter int unsigned EarlyWidth = 16,
  parameter int unsigned Window     = 1024
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  clear_i,
  input  logic [CountWidth-1:0] count_i,
  input  logic [EarlyWidth-1:0] early_gray_i,
  input  logic [20:0]           n_total_i,
  input  logic [11:0]           threshold_i,
  output logic [15:0]           count_o,
  output logic [10:0]           density_o,
  output logic                  valid_o,
  output logic                  over_o,
  output logic                  window_o
);

  localparam int unsigned WindowBits = $clog2(Window);

  if (Window != 1024) begin : gen_window_check
    $error("the expected count is N_total x 1024");
  end

  logic [WindowBits-1:0] cycle_q;
  logic [CountWidth-1:0] count_start_q, counted;
  logic [EarlyWidth-1:0] early, early_start_q, early_counted;
  logic [15:0]           count_q;
  logic [10:0]           density_q;
  logic                  valid_q, over_q, window_q, window_end, clk_window;
  logic signed [23:0]    error;
  logic [23:0]           error_size;

  always_comb begin
    early[EarlyWidth-1] = early_gray_i[EarlyWidth-1];
    for (int bit_index = EarlyWidth - 2; bit_index >= 0; bit_index--) begin
      early[bit_index] = early[bit_index+1] ^ early_gray_i[bit_index];
    end
  end

  // ---------------------------------------------------------------- window result
  // The error is kept in 1/64 counts: 1,024 x N_total is N_fix / 64.
  assign window_end    = (cycle_q == WindowBits'(Window - 1));
  assign counted       = count_i - count_start_q;
  assign early_counted = early - early_start_q;
  assign error         = $signed({counted[17:0], 6'd0}) - $signed({3'd0, n_total_i});
  assign error_size    = (error < 0) ? 24'(-error) : 24'(error);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cycle_q  <= '0;
      window_q <= 1'b0;
    end else begin
      cycle_q  <= clear_i ? '0 : cycle_q + 1'b1;
      window_q <= !clear_i && window_end;
    end
  end

  // The window's registers load only on a clear or a window's end, once in 1,024 cycles in lock.
  clock_gate u_gate (.clk_i (clk_i), .enable_i (clear_i || window_end), .clk_o (clk_window));

  always_ff @(posedge clk_window or negedge rst_ni) begin
    if (!rst_ni) begin
      count_start_q <= '0;
      early_start_q <= '0;
      count_q       <= '0;
      density_q     <= '0;
      valid_q       <= 1'b0;
      over_q        <= 1'b0;
    end else begin
      count_start_q <= count_i;
      early_start_q <= early;
      if (clear_i) begin
        valid_q <= 1'b0;
        over_q  <= 1'b0;
      end else begin
        count_q   <= 16'(counted);
        density_q <= 11'(early_counted);
        valid_q   <= 1'b1;
        over_q    <= (error_size > {6'd0, threshold_i, 6'd0});
      end
    end
  end

  assign count_o   = count_q;
  assign density_o = density_q;
  assign valid_o   = valid_q;
  assign over_o    = over_q;
  assign window_o  = window_q;

endmodule
