`timescale 1ps/1ps
// ----------------------------------------------------------------------------
// power_dump.sv  value dump of boxtick_top over a window in lock
// ----------------------------------------------------------------------------
module power_dump;

  // The window opens SettlePs after lock rises and lasts WindowPs. Both come from plusargs, so
  // that the testbench and the toggle count read the same values.
  longint unsigned settle_ps = 2_000_000;
  longint unsigned window_ps = 10_000_000;
  string           file      = "power.vcd";

  initial begin
    void'($value$plusargs("power_settle_ps=%d", settle_ps));
    void'($value$plusargs("power_window_ps=%d", window_ps));
    void'($value$plusargs("power_vcd=%s", file));
    if ($test$plusargs("power_window")) begin
      @(posedge boxtick_top.lock_o);
      #(settle_ps);
      $dumpfile(file);
      $dumpvars(0, boxtick_top);
      #(window_ps);
      $dumpoff;
      $dumpflush;
    end
  end

endmodule
