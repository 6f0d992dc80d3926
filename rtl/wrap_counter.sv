// ----------------------------------------------------------------------------
// wrap_counter.sv  coherent DCO cycle count from prescaler wraps
// ----------------------------------------------------------------------------
module wrap_counter #(
  parameter int unsigned WrapWidth = 16
) (
  input  logic                   clk_pre_i,
  input  logic                   rst_pre_ni,
  input  logic                   clk_ref_i,
  input  logic                   rst_ref_ni,
  input  logic [7:0]             ph_i,
  output logic [WrapWidth+3:0]   count_o
);

  logic [WrapWidth-1:0] wraps_q, gray_q, gray_late_q;
  logic [WrapWidth-1:0] gray_sync, gray_late_sync, wraps, wraps_late, wraps_used;
  logic [7:0]           ph_sync;
  logic [3:0]           ones, phase;
  logic [WrapWidth+3:0] count_q, count_d;
  logic [WrapWidth-1:0] wraps_next;

  function automatic logic [WrapWidth-1:0] gray_to_binary(logic [WrapWidth-1:0] gray);
    logic [WrapWidth-1:0] binary;
    binary[WrapWidth-1] = gray[WrapWidth-1];
    for (int bit_index = WrapWidth - 2; bit_index >= 0; bit_index--) begin
      binary[bit_index] = binary[bit_index+1] ^ gray[bit_index];
    end
    return binary;
  endfunction

  // ---------------------------------------------------------------- wraps on ph[7]
  assign wraps_next = wraps_q + 1'b1;

  always_ff @(posedge clk_pre_i or negedge rst_pre_ni) begin
    if (!rst_pre_ni) begin
      wraps_q <= '0;
      gray_q  <= '0;
    end else begin
      wraps_q <= wraps_next;
      gray_q  <= wraps_next ^ (wraps_next >> 1);
    end
  end

  // The late copy is taken on the falling edge of ph[7], eight DCO cycles after the count moved,
  // so it is stable through the half of the prescaler cycle in which the count changes.
  always_ff @(negedge clk_pre_i or negedge rst_pre_ni) begin
    if (!rst_pre_ni) begin
      gray_late_q <= '0;
    end else begin
      gray_late_q <= gray_q;
    end
  end

  // ---------------------------------------------------------------- crossing into clk_ref
  sync_2ff #(.Width(WrapWidth)) u_sync_gray (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_ni),
    .d_i    (gray_q),
    .q_o    (gray_sync)
  );

  sync_2ff #(.Width(WrapWidth)) u_sync_gray_late (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_ni),
    .d_i    (gray_late_q),
    .q_o    (gray_late_sync)
  );

  sync_2ff #(.Width(8)) u_sync_phase (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_ni),
    .d_i    (ph_i),
    .q_o    (ph_sync)
  );

  // ---------------------------------------------------------------- merge
  // Johnson state s (ones shift in from ph[0]) becomes the phase since ph[7] rose.
  always_comb begin
    ones = '0;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      ones = ones + 4'(ph_sync[bit_index]);
    end
  end

  assign phase = ph_sync[7] ? 4'd8 - ones : ones + 4'd8;

  assign wraps      = gray_to_binary(gray_sync);
  assign wraps_late = gray_to_binary(gray_late_sync);

  // With ph[7] high the count may be mid-change, and the late copy is one wrap behind but steady.
  assign wraps_used = ph_sync[7] ? wraps_late + 1'b1 : wraps;
  assign count_d    = {wraps_used, phase};

  always_ff @(posedge clk_ref_i or negedge rst_ref_ni) begin
    if (!rst_ref_ni) begin
      count_q <= '0;
    end else begin
      count_q <= count_d;
    end
  end

  assign count_o = count_q;

endmodule
