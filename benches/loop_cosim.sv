`timescale 1ps/1ps
// ----------------------------------------------------------------------------
// loop_cosim.sv  loop logic as one d_cosim instance
// ----------------------------------------------------------------------------
// The outputs are split in two because ivlng handles at most 32 bits a port. Ports map onto the
// d_cosim node list in their declared order, MSB first, so the 43 nodes read as one vector.
module loop_cosim #(
  parameter int unsigned Nint               = 15,
  parameter int unsigned Nfrac              = 59000,
  parameter logic [5:0]  BandPreset         = 6'd32,
  parameter logic [14:0] FinePreset         = 15'd16384,
  parameter logic [7:0]  TrimRPreset        = 8'h90,
  parameter logic [7:0]  TrimFPreset        = 8'h90,
  parameter int unsigned KpStart            = 160,
  parameter int unsigned GearWindow         = 32,
  parameter int unsigned GearMaxWindows     = 2,
  parameter int unsigned HoldCycles         = 8,
  parameter int unsigned LmsThreshold       = 1024,
  parameter int unsigned TrimEndUpdates     = 256,
  parameter bit          TrimIncreasesDelay = 1'b1,
  parameter bit          FreezeLines        = 1'b0
) (
  input  wire [2:0]   in_i,
  output wire [42:22] out_hi_o,
  output wire [21:0]  out_lo_o
);

  localparam logic [42:0] ResetWord = {BandPreset, FinePreset[14:5], 3'(Nint - 12), 3'd0, 5'd0,
                                       TrimRPreset, TrimFPreset};

  wire [5:0]  band;
  wire [9:0]  fine;
  wire [2:0]  mod;
  wire [2:0]  nr;
  wire [4:0]  nf;
  wire [7:0]  trim_r;
  wire [7:0]  trim_f;
  wire [42:0] loop_word;
  wire [42:0] out_word;

  boxtick_loop #(
    .Nint               (Nint),
    .Nfrac              (Nfrac),
    .BandPreset         (BandPreset),
    .FinePreset         (FinePreset),
    .TrimRPreset        (TrimRPreset),
    .TrimFPreset        (TrimFPreset),
    .KpStart            (KpStart),
    .GearWindow         (GearWindow),
    .GearMaxWindows     (GearMaxWindows),
    .HoldCycles         (HoldCycles),
    .LmsThreshold       (LmsThreshold),
    .TrimEndUpdates     (TrimEndUpdates),
    .TrimIncreasesDelay (TrimIncreasesDelay)
  ) u_loop (
    .clk_ld_i   (in_i[0]),
    .rst_ni     (in_i[2]),
    .early_i    (in_i[1]),
    .band_o     (band),
    .fine_o     (fine),
    .mod_o      (mod),
    .nr_o       (nr),
    .nf_o       (nf),
    .trim_r_o   (trim_r),
    .trim_f_o   (trim_f),
    .gear_o     (),
    .kp_o       (),
    .cal_fail_o ()
  );

  // FreezeLines holds both line selects at code 0 for the uncancelled reference run.
  assign loop_word = {band, fine, mod, FreezeLines ? 3'd0 : nr, FreezeLines ? 5'd0 : nf, trim_r, trim_f};

  // The registers are unknown until the first reset edge, and ngspice needs levels from time 0.
  assign out_word  = $isunknown(loop_word) ? ResetWord : loop_word;
  assign out_hi_o  = out_word[42:22];
  assign out_lo_o  = out_word[21:0];

endmodule
