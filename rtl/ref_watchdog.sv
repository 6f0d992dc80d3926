// ----------------------------------------------------------------------------
// ref_watchdog.sv  lost-reference detection on the prescaler clock
// ----------------------------------------------------------------------------
module ref_watchdog #(
  parameter int unsigned Timeout      = 64,
  parameter int unsigned ReturnToggles = 4
) (
  input  logic clk_ref_i,
  input  logic rst_ref_ni,
  input  logic clk_pre_i,
  input  logic rst_pre_ni,
  output logic ref_lost_o
);

  localparam int unsigned CountBits  = $clog2(Timeout + 1);
  localparam int unsigned ReturnBits = $clog2(ReturnToggles + 1);

  logic [1:0]            divide_q;
  logic                  toggle_sync, toggle_last_q, moved;
  logic [CountBits-1:0]  idle_q;
  logic [ReturnBits-1:0] seen_q;
  logic                  lost_q;

  // ---------------------------------------------------------------- reference toggle
  // The toggle holds each level for two reference cycles, longer than a prescaler period at
  // N = 12, so no level is missed however the two clocks line up.
  always_ff @(posedge clk_ref_i or negedge rst_ref_ni) begin
    if (!rst_ref_ni) begin
      divide_q <= '0;
    end else begin
      divide_q <= divide_q + 1'b1;
    end
  end

  sync_2ff u_sync_toggle (
    .clk_i  (clk_pre_i),
    .rst_ni (rst_pre_ni),
    .d_i    (divide_q[1]),
    .q_o    (toggle_sync)
  );

  assign moved = toggle_sync ^ toggle_last_q;

  // ---------------------------------------------------------------- idle count
  // A returning reference must toggle several times before the flag drops, so that clk_ref,
  // frozen while the flag rose, sees it high for some cycles.
  always_ff @(posedge clk_pre_i or negedge rst_pre_ni) begin
    if (!rst_pre_ni) begin
      toggle_last_q <= 1'b0;
      idle_q        <= '0;
      seen_q        <= '0;
      lost_q        <= 1'b0;
    end else begin
      toggle_last_q <= toggle_sync;
      if (moved) begin
        idle_q <= '0;
        if (lost_q) begin
          seen_q <= seen_q + 1'b1;
          if (seen_q == ReturnBits'(ReturnToggles - 1)) begin
            lost_q <= 1'b0;
            seen_q <= '0;
          end
        end
      end else if (idle_q == CountBits'(Timeout - 1)) begin
        lost_q <= 1'b1;
        seen_q <= '0;
      end else begin
        idle_q <= idle_q + 1'b1;
      end
    end
  end

  assign ref_lost_o = lost_q;

endmodule
