// ----------------------------------------------------------------------------
// clock_gate.sv  integrated clock gate of the kit
// ----------------------------------------------------------------------------
module clock_gate (
  input  logic clk_i,
  input  logic enable_i,
  output logic clk_o
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_cell (.CLK(clk_i), .GATE(enable_i), .GCLK(clk_o));
`else
  // Simulation model of the cell. The gated clock follows clk_i in the same time step, so a
  // gated flop samples what an ungated one does at the same edge.
  logic enable_latched;

  always_latch begin
    if (!clk_i) enable_latched = enable_i;
  end

  assign clk_o = clk_i && enable_latched;
`endif

endmodule
