// ----------------------------------------------------------------------------
// decision_stats.sv  tracking time, density and runs of decisions
// ----------------------------------------------------------------------------
module decision_stats #(
  parameter int unsigned TrackCycles   = 512,
  parameter int unsigned DensityWindow = 256,
  parameter int unsigned DensityLow    = 96,
  parameter int unsigned DensityHigh   = 160,
  parameter int unsigned RunLimit      = 1024,
  parameter int unsigned EarlyWidth    = 16
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  run_i,
  input  logic                  track_i,
  input  logic                  decision_i,
  output logic                  ready_o,
  output logic                  run_toggle_o,
  output logic [EarlyWidth-1:0] early_gray_o
);

  localparam int unsigned TrackBits  = $clog2(TrackCycles + 1);
  localparam int unsigned WindowBits = $clog2(DensityWindow);
  localparam int unsigned RunBits    = $clog2(RunLimit + 1);

  logic [TrackBits-1:0]  track_q;
  logic [WindowBits-1:0] window_q;
  logic [WindowBits:0]   early_q, early_next;
  logic                  density_ok_q;
  logic [RunBits-1:0]    run_length_q;
  logic                  last_q, toggle_q, run_end;
  logic [EarlyWidth-1:0] early_total_q, early_total_next, early_gray_q;

  assign early_next       = early_q + {{WindowBits{1'b0}}, decision_i};
  assign early_total_next = early_total_q + {{(EarlyWidth-1){1'b0}}, decision_i};
  assign run_end          = run_i && (decision_i == last_q) &&
                            (run_length_q == RunBits'(RunLimit - 2));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      track_q       <= '0;
      window_q      <= '0;
      early_q       <= '0;
      density_ok_q  <= 1'b0;
      run_length_q  <= '0;
      last_q        <= 1'b0;
      toggle_q      <= 1'b0;
      early_total_q <= '0;
      early_gray_q  <= '0;
    end else begin
      // time in TRACK, restarted by a long run
      if (!(run_i && track_i) || run_end) begin
        track_q <= '0;
      end else if (track_q != TrackBits'(TrackCycles)) begin
        track_q <= track_q + 1'b1;
      end

      // early density over fixed windows
      window_q <= window_q + 1'b1;
      if (window_q == WindowBits'(DensityWindow - 1)) begin
        density_ok_q <= (early_next >= (WindowBits + 1)'(DensityLow)) &&
                        (early_next <= (WindowBits + 1)'(DensityHigh));
        early_q      <= '0;
      end else begin
        early_q <= early_next;
      end

      // runs of equal decisions while the loop runs
      last_q <= decision_i;
      if (!run_i || decision_i != last_q || run_end) begin
        run_length_q <= '0;
      end else begin
        run_length_q <= run_length_q + 1'b1;
      end
      if (run_end) begin
        toggle_q <= ~toggle_q;
      end

      // early count for the monitor, Gray coded for the crossing
      early_total_q <= early_total_next;
      early_gray_q  <= early_total_next ^ (early_total_next >> 1);
    end
  end

  // The window that set the density ended inside TRACK, because TRACK lasts two windows first.
  assign ready_o      = (track_q == TrackBits'(TrackCycles)) && density_ok_q;
  assign run_toggle_o = toggle_q;
  assign early_gray_o = early_gray_q;

endmodule
