// ----------------------------------------------------------------------------
// bus_snapshot.sv  periodic copy of a bus into another clock domain
// ----------------------------------------------------------------------------
module bus_snapshot #(
  parameter int unsigned Width  = 8,
  parameter int unsigned Period = 16
) (
  input  logic             clk_src_i,
  input  logic             rst_src_ni,
  input  logic [Width-1:0] data_i,
  input  logic             clk_dst_i,
  input  logic             rst_dst_ni,
  output logic [Width-1:0] data_o
);

  localparam int unsigned PeriodBits = $clog2(Period);

  logic [PeriodBits-1:0] cycle_q;
  logic [Width-1:0]      held_q, data_q;
  logic                  toggle_q, toggle_sync, toggle_last_q, clk_held, clk_data;

  // The held copy stays still for a whole period after its toggle, several destination cycles
  // longer than the toggle takes to cross.
  always_ff @(posedge clk_src_i or negedge rst_src_ni) begin
    if (!rst_src_ni) begin
      cycle_q  <= '0;
      toggle_q <= 1'b0;
    end else begin
      cycle_q <= cycle_q + 1'b1;
      if (cycle_q == '0) toggle_q <= ~toggle_q;
    end
  end

  // Both copies are clocked only when they load, once a period.
  clock_gate u_gate_held (.clk_i (clk_src_i), .enable_i (cycle_q == '0), .clk_o (clk_held));

  always_ff @(posedge clk_held or negedge rst_src_ni) begin
    if (!rst_src_ni) begin
      held_q <= '0;
    end else begin
      held_q <= data_i;
    end
  end

  sync_2ff u_sync_toggle (
    .clk_i  (clk_dst_i),
    .rst_ni (rst_dst_ni),
    .d_i    (toggle_q),
    .q_o    (toggle_sync)
  );

  always_ff @(posedge clk_dst_i or negedge rst_dst_ni) begin
    if (!rst_dst_ni) begin
      toggle_last_q <= 1'b0;
    end else begin
      toggle_last_q <= toggle_sync;
    end
  end

  clock_gate u_gate_data (
    .clk_i (clk_dst_i), .enable_i (toggle_sync != toggle_last_q), .clk_o (clk_data));

  always_ff @(posedge clk_data or negedge rst_dst_ni) begin
    if (!rst_dst_ni) begin
      data_q <= '0;
    end else begin
      data_q <= held_q;
    end
  end

  assign data_o = data_q;

endmodule
