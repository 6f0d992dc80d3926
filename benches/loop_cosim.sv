`timescale 1fs/1fs
// ----------------------------------------------------------------------------
// loop_cosim.sv  loop datapath as one d_cosim instance
// ----------------------------------------------------------------------------
// ivlng keeps each port in one 32-bit word, so the 46 outputs leave on two ports. d_cosim maps the
// ports in declared order, each MSB first, so the deck lists the 46 nodes as one vector.
module loop_cosim #(
  parameter int unsigned Nint               = 15,
  parameter int unsigned Nfrac              = 59000,
  parameter logic [5:0]  BandPreset         = 6'd32,
  parameter logic [14:0] WordPreset         = 15'd16384,
  parameter logic [7:0]  TrimRPreset        = 8'h90,
  parameter logic [7:0]  TrimFPreset        = 8'h90,
  parameter int unsigned KpPreset           = 160,
  parameter int unsigned GearPreset         = 1,
  parameter int unsigned HoldCycles         = 4,
  parameter int unsigned ShiftAfter         = 0,
  parameter bit          FreezeLines        = 1'b0,
  parameter int unsigned GearWindow         = 32,
  parameter int unsigned LmsThreshold       = 1024,
  parameter int unsigned TrimEndUpdates     = 256,
  parameter bit          TrimIncreasesDelay = 1'b1
) (
  input  wire [2:0]   in_i,
  output wire [45:19] out_hi_o,
  output wire [18:0]  out_lo_o
);

  // ---------------------------------------------------------------- channel checks
  if (Nint < 12 || Nint > 18 || Nfrac > 65535 || (Nint == 18 && Nfrac != 0)) begin : gen_channel_check
    $error("channel outside 12.0 to 18.0");
  end
  if (GearPreset < 1 || GearPreset > 3) begin : gen_gear_check
    $error("GearPreset must be 1, 2 or 3");
  end

  // A reset pulse at time 0 clears the registers even when the bench's rstn never falls.
  logic power_on_n = 1'b1;

  initial begin
    #0 power_on_n = 1'b0;
    #1 power_on_n = 1'b1;
  end

  wire rst_n = in_i[2] & power_on_n;
  wire early = in_i[1];
  wire ld    = in_i[0];

  wire [9:0]  fine;
  wire [2:0]  mod;
  wire [2:0]  nr;
  wire [4:0]  nf;
  wire [7:0]  trim_r;
  wire [7:0]  trim_f;
  wire [1:0]  gear;

  // ---------------------------------------------------------------- datapath
  logic run;
  logic started;

  loop_preset #(
    .HoldCycles         (HoldCycles),
    .ShiftAfter         (ShiftAfter),
    .GearWindow         (GearWindow),
    .LmsThreshold       (LmsThreshold),
    .TrimEndUpdates     (TrimEndUpdates),
    .TrimIncreasesDelay (TrimIncreasesDelay)
  ) u_preset (
    .ld_i       (ld),
    .rst_ni     (rst_n),
    .early_i    (early),
    .nint_i     (5'(Nint)),
    .nfrac_i    (16'(Nfrac)),
    .word_i     (WordPreset),
    .gear_i     (2'(GearPreset)),
    .kp_i       (12'(KpPreset)),
    .trim_r_i   (TrimRPreset),
    .trim_f_i   (TrimFPreset),
    .fine_o     (fine),
    .mod_o      (mod),
    .nr_o       (nr),
    .nf_o       (nf),
    .trim_r_o   (trim_r),
    .trim_f_o   (trim_f),
    .word_o     (),
    .gear_o     (gear),
    .cal_fail_o (),
    .run_o      (run),
    .started_o  (started)
  );

  // ---------------------------------------------------------------- output word
  wire [45:0] preset_word;

  // Until the first ld after reset the registers hold their reset values, and before the first
  // reset edge they are unknown, while ngspice needs the preset levels from time 0.
  assign preset_word = {BandPreset, WordPreset[14:5], 3'(Nint - 12), 3'd0, 5'd0, TrimRPreset,
                        TrimFPreset, 2'(GearPreset), 1'b1};

  wire [45:0] loop_word = {BandPreset, fine, mod, FreezeLines ? 3'd0 : nr, FreezeLines ? 5'd0 : nf,
                           trim_r, trim_f, gear, ~run};
  wire [45:0] out_word  = (started && !$isunknown(loop_word)) ? loop_word : preset_word;

  assign out_hi_o = out_word[45:19];
  assign out_lo_o = out_word[18:0];

endmodule
