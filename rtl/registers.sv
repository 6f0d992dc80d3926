// ----------------------------------------------------------------------------
// registers.sv  APB control and status registers
// ----------------------------------------------------------------------------
module registers (
  input  logic        clk_i,
  input  logic        rst_ni,

  // APB
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,

  // control
  input  logic        apply_i,
  output logic        enable_o,
  output logic        cal_enable_o,
  output logic        restart_o,
  output logic [4:0]  nint_o,
  output logic [15:0] nfrac_o,
  output logic [1:0]  gear_o,
  output logic [7:0]  beta_o,
  output logic [11:0] threshold_o,
  output logic [7:0]  trim_r_o,
  output logic [7:0]  trim_f_o,
  output logic        status_read_o,

  // status
  input  logic        lock_i,
  input  logic        lol_i,
  input  logic        ref_lost_i,
  input  logic        cal_fail_i,
  input  logic        monitor_over_i,
  input  logic        monitor_valid_i,
  input  logic [2:0]  state_i,
  input  logic [15:0] monitor_count_i,
  input  logic [10:0] monitor_density_i,
  input  logic [5:0]  band_i,
  input  logic [14:0] word_i,
  input  logic [7:0]  trim_r_i,
  input  logic [7:0]  trim_f_i,
  input  logic [11:0] kp_i,
  input  logic [15:0] gain_i
);

  // ---------------------------------------------------------------- address map
  localparam logic [7:0] AddrCtrl       = 8'h00;
  localparam logic [7:0] AddrNint       = 8'h04;
  localparam logic [7:0] AddrNfrac      = 8'h08;
  localparam logic [7:0] AddrGearAcq    = 8'h0c;
  localparam logic [7:0] AddrGearTrk    = 8'h10;
  localparam logic [7:0] AddrMonThr     = 8'h14;
  localparam logic [7:0] AddrStatus     = 8'h18;
  localparam logic [7:0] AddrMonCount   = 8'h1c;
  localparam logic [7:0] AddrMonDensity = 8'h20;
  localparam logic [7:0] AddrBand       = 8'h24;
  localparam logic [7:0] AddrFine       = 8'h28;
  localparam logic [7:0] AddrTrim       = 8'h2c;
  localparam logic [7:0] AddrKp         = 8'h30;
  localparam logic [7:0] AddrTrimSet    = 8'h34;
  localparam logic [7:0] AddrGain       = 8'h38;
  localparam logic [7:0] AddrCurve      = 8'h40;    // 0x40 + 4 (NINT - 12), NINT 12 to 18

  localparam int unsigned CurvePoints = 7;

  // ---------------------------------------------------------------- reset values
  localparam logic [4:0]  NintReset      = 5'd16;
  localparam logic [15:0] NfracReset     = 16'd0;
  localparam logic [1:0]  GearReset      = 2'd1;
  localparam logic [7:0]  BetaReset      = 8'd50;
  localparam logic [11:0] ThresholdReset = 12'd82;
  localparam logic [7:0]  TrimReset      = 8'h90;

  logic        enable_q, cal_enable_q, restart_q, refused_q, lock_q;
  logic [4:0]  nint_q, nint_shadow_q;
  logic [15:0] nfrac_q, nfrac_shadow_q;
  logic [1:0]  gear_q;
  logic [7:0]  beta_q;
  logic [15:0] curve_q [CurvePoints];
  logic [15:0] curve_data;
  logic [CurvePoints-1:0] curve_load;
  logic        set_all, set_one;
  logic [11:0] threshold_q;
  logic        write, read, legal, known, curve_access, learn;
  logic        clk_control;
  logic [2:0]  curve_point, channel_point;
  logic [31:0] rdata;

  assign write = psel_i && penable_i && pwrite_i;
  assign read  = psel_i && penable_i && !pwrite_i;

  // NINT 12 to 18, and N_total no higher than 18.0
  assign legal = (nint_shadow_q >= 5'd12) && (nint_shadow_q <= 5'd18) &&
                 !((nint_shadow_q == 5'd18) && (nfrac_shadow_q != 16'd0));

  // ---------------------------------------------------------------- trim curve
  // The trims preset before ALIGN come from a curve of one point for each NINT. TRIM_SET writes
  // every point, a CURVE register one, and each rise of lock without cal_fail takes the loop's
  // trims into the point of the channel in use, so the curve follows the corner. The three share
  // one data path, an APB write taking precedence.
  assign curve_point   = 3'(paddr_i[4:2]);
  assign curve_access  = (paddr_i[7:5] == AddrCurve[7:5]) && (paddr_i[1:0] == 2'b00)
                         && (curve_point < 3'(CurvePoints));
  assign channel_point = 3'(nint_q - 5'd12);
  assign learn         = lock_i && !lock_q && !cal_fail_i;
  assign set_all       = write && (paddr_i == AddrTrimSet);
  assign set_one       = write && curve_access;
  assign curve_data    = (set_all || set_one) ? pwdata_i[15:0] : {trim_f_i, trim_r_i};

  always_comb begin
    for (int point = 0; point < CurvePoints; point++) begin
      curve_load[point] = set_all || (set_one && curve_point == 3'(point))
                          || (!write && learn && channel_point == 3'(point));
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lock_q <= 1'b0;
    end else begin
      lock_q <= lock_i;
    end
  end

  // Each point's clock runs only on its load, which then needs no hold path.
  for (genvar point = 0; point < CurvePoints; point++) begin : gen_curve
    logic clk_point;

    clock_gate u_gate (.clk_i (clk_i), .enable_i (curve_load[point]), .clk_o (clk_point));

    always_ff @(posedge clk_point or negedge rst_ni) begin
      if (!rst_ni) begin
        curve_q[point] <= {TrimReset, TrimReset};
      end else begin
        curve_q[point] <= curve_data;
      end
    end
  end

  // ---------------------------------------------------------------- writes
  // The control registers change only on a write, an apply or the end of a restart pulse.
  clock_gate u_gate_control (
    .clk_i (clk_i), .enable_i (write || apply_i || restart_q), .clk_o (clk_control));

  always_ff @(posedge clk_control or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q       <= 1'b1;
      cal_enable_q   <= 1'b1;
      restart_q      <= 1'b0;
      refused_q      <= 1'b0;
      nint_q         <= NintReset;
      nfrac_q        <= NfracReset;
      nint_shadow_q  <= NintReset;
      nfrac_shadow_q <= NfracReset;
      gear_q         <= GearReset;
      beta_q         <= BetaReset;
      threshold_q    <= ThresholdReset;
    end else begin
      restart_q <= 1'b0;
      if (write) begin
        unique case (paddr_i)
          AddrCtrl: begin
            enable_q     <= pwdata_i[0];
            cal_enable_q <= pwdata_i[1];
            restart_q    <= pwdata_i[2];
          end
          AddrNint:    nint_shadow_q  <= pwdata_i[4:0];
          AddrNfrac:   nfrac_shadow_q <= pwdata_i[15:0];
          AddrGearAcq: gear_q         <= pwdata_i[1:0];
          AddrGearTrk: beta_q         <= pwdata_i[7:0];
          AddrMonThr:  threshold_q    <= pwdata_i[11:0];
          default: ;
        endcase
      end

      // The shadow pair is taken whole or not at all.
      if (apply_i) begin
        if (legal) begin
          nint_q    <= nint_shadow_q;
          nfrac_q   <= nfrac_shadow_q;
          refused_q <= 1'b0;
        end else begin
          refused_q <= 1'b1;
        end
      end
    end
  end

  // ---------------------------------------------------------------- reads
  always_comb begin
    known = 1'b1;
    rdata = '0;
    unique case (paddr_i)
      AddrCtrl:       rdata = {29'd0, 1'b0, cal_enable_q, enable_q};
      AddrNint:       rdata = {27'd0, nint_q};
      AddrNfrac:      rdata = {16'd0, nfrac_q};
      AddrGearAcq:    rdata = {30'd0, gear_q};
      AddrGearTrk:    rdata = {24'd0, beta_q};
      AddrMonThr:     rdata = {20'd0, threshold_q};
      AddrStatus:     rdata = {21'd0, state_i, 1'b0, monitor_valid_i, monitor_over_i, cal_fail_i,
                               refused_q, ref_lost_i, lol_i, lock_i};
      AddrMonCount:   rdata = {16'd0, monitor_count_i};
      AddrMonDensity: rdata = {21'd0, monitor_density_i};
      AddrBand:       rdata = {26'd0, band_i};
      AddrFine:       rdata = {17'd0, word_i};
      AddrTrim:       rdata = {16'd0, trim_f_i, trim_r_i};
      AddrKp:         rdata = {20'd0, kp_i};
      AddrTrimSet:    rdata = {16'd0, trim_f_o, trim_r_o};
      AddrGain:       rdata = {16'd0, gain_i};
      default: begin
        known = curve_access;
        rdata = curve_access ? {16'd0, curve_q[curve_point]} : '0;
      end
    endcase
  end

  assign prdata_o      = rdata;
  assign pready_o      = 1'b1;
  assign pslverr_o     = psel_i && penable_i && !known;
  assign status_read_o = read && (paddr_i == AddrStatus);

  assign enable_o     = enable_q;
  assign cal_enable_o = cal_enable_q;
  assign restart_o    = restart_q;
  assign nint_o       = nint_q;
  assign nfrac_o      = nfrac_q;
  assign gear_o       = gear_q;
  assign beta_o       = beta_q;
  assign threshold_o  = threshold_q;
  assign trim_r_o     = curve_q[channel_point][7:0];
  assign trim_f_o     = curve_q[channel_point][15:8];

endmodule
