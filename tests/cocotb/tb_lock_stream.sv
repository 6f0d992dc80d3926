`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// tb_lock_stream.sv  lock detector on a recorded decision stream
// ----------------------------------------------------------------------------
module tb_lock_stream;

  localparam int MaxCycles = 1 << 21;

  logic clk = 1'b0, rst_n = 1'b0, decision = 1'b0;
  logic ready, run_toggle, lock, lol, window;
  logic [15:0] early_gray;
  logic [9:0]  window_count = '0;
  logic        stream [MaxCycles];
  int          cycles, file, value, lock_at = -1, losses = 0, locked = 0;
  logic        lol_last = 1'b0;
  string       path;

  decision_stats u_stats (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .run_i        (1'b1),
    .track_i      (1'b1),
    .decision_i   (decision),
    .ready_o      (ready),
    .run_toggle_o (run_toggle),
    .early_gray_o (early_gray)
  );

  // The monitor is taken as valid and within its threshold, so that only the decisions act.
  lock_detector u_lock (
    .clk_i            (clk),
    .rst_ni           (rst_n),
    .running_i        (1'b1),
    .ready_i          (ready),
    .run_toggle_i     (run_toggle),
    .monitor_valid_i  (1'b1),
    .monitor_over_i   (1'b0),
    .monitor_window_i (window),
    .ref_lost_i       (1'b0),
    .clear_i          (1'b0),
    .lock_o           (lock),
    .lol_o            (lol)
  );

  assign window = (window_count == '0);

  always #10 clk = ~clk;

  initial begin
    if (!$value$plusargs("stream=%s", path)) $fatal(1, "no +stream=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    cycles = 0;
    while (cycles < MaxCycles && $fscanf(file, "%d", value) == 1) begin
      stream[cycles] = value[0];
      cycles++;
    end
    $fclose(file);
    if (cycles == 0) $fatal(1, "empty stream %s", path);

    #25 rst_n = 1'b1;
    for (int index = 0; index < cycles; index++) begin
      @(negedge clk);
      decision = stream[index];
      window_count <= window_count + 1'b1;
      if (lock) locked++;
      if (lock && lock_at < 0) lock_at = index;
      if (lol && !lol_last) losses++;
      lol_last = lol;
    end
    $display("stream_cycles = %0d", cycles);
    $display("lock_cycle = %0d", lock_at);
    $display("locked_cycles = %0d", locked);
    $display("losses = %0d", losses);
    $finish;
  end

endmodule
