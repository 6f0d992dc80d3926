// ----------------------------------------------------------------------------
// lock_detector.sv  lock and sticky loss-of-lock flags
// ----------------------------------------------------------------------------
module lock_detector (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic running_i,
  input  logic ready_i,
  input  logic run_toggle_i,
  input  logic monitor_valid_i,
  input  logic monitor_over_i,
  input  logic monitor_window_i,
  input  logic ref_lost_i,
  input  logic clear_i,
  output logic lock_o,
  output logic lol_o
);

  logic lock_q, lol_q, toggle_last_q, long_run, alarm, loss;

  assign long_run = run_toggle_i ^ toggle_last_q;
  assign alarm    = monitor_window_i && monitor_over_i;
  assign loss     = (lock_q && (long_run || alarm)) || ref_lost_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lock_q        <= 1'b0;
      lol_q         <= 1'b0;
      toggle_last_q <= 1'b0;
    end else begin
      toggle_last_q <= run_toggle_i;

      if (loss || !running_i) begin
        lock_q <= 1'b0;
      end else if (ready_i && monitor_valid_i && !monitor_over_i) begin
        lock_q <= 1'b1;
      end

      // A loss in the cycle of the read stays set.
      if (loss) begin
        lol_q <= 1'b1;
      end else if (clear_i) begin
        lol_q <= 1'b0;
      end
    end
  end

  assign lock_o = lock_q;
  assign lol_o  = lol_q;

endmodule
