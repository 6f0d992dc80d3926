`timescale 1fs/1fs
// ----------------------------------------------------------------------------
// loop_settle.sv  loop datapath with behavioural DCO and divider
// ----------------------------------------------------------------------------
module loop_settle #(
  parameter int unsigned Nint               = 15,
  parameter int unsigned Nfrac              = 59000,
  parameter logic [14:0] WordPreset         = 15'd16384,
  parameter logic [7:0]  TrimRPreset        = 8'h90,
  parameter logic [7:0]  TrimFPreset        = 8'h90,
  parameter int unsigned KpPreset           = 160,
  parameter int unsigned GearPreset         = 2,
  parameter int unsigned HoldCycles         = 4,
  parameter int unsigned ShiftAfter         = 0,
  parameter bit          FreezeLines        = 1'b0,
  parameter int unsigned GearWindow         = 32,
  parameter int unsigned LmsThreshold       = 1024,
  parameter int unsigned TrimEndUpdates     = 256,
  parameter bit          TrimIncreasesDelay = 1'b1,
  parameter int unsigned DivDelayFs         = 200000,
  parameter int unsigned DivWidthFs         = 2500000,
  parameter int unsigned LdDelayFs          = 5400000,
  parameter int unsigned LdWidthFs          = 2500000,
  parameter int unsigned SettleFs           = 0,
  parameter int unsigned StartFs            = 1000000
) (
  input  wire [1:0]   in_i,
  output wire [27:18] out_hi_o,
  output wire [17:0]  out_lo_o
);

  // ---------------------------------------------------------------- parameter checks
  if (Nint < 12 || Nint > 18 || Nfrac > 65535 || (Nint == 18 && Nfrac != 0)) begin : gen_channel_check
    $error("channel outside 12.0 to 18.0");
  end
  if (GearPreset < 1 || GearPreset > 3) begin : gen_gear_check
    $error("GearPreset must be 1, 2 or 3");
  end
  if (DivWidthFs == 0 || LdWidthFs == 0 || LdDelayFs == 0) begin : gen_pulse_check
    $error("div and ld need a width and ld must follow div");
  end

  // A reset pulse at time 0 clears the registers even when the bench's rstn never falls.
  logic power_on_n = 1'b1;

  initial begin
    #0 power_on_n = 1'b0;
    #1 power_on_n = 1'b1;
  end

  wire rst_n = in_i[1] & power_on_n;
  wire early = in_i[0];

  logic       div = 1'b0;
  logic       ld  = 1'b0;
  wire  [9:0] fine;
  wire  [2:0] mod;
  wire  [2:0] nr;
  wire  [4:0] nf;
  wire  [7:0] trim_r;
  wire  [7:0] trim_f;
  wire  [1:0] gear;
  wire [14:0] word;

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
    .word_o     (word),
    .gear_o     (gear),
    .cal_fail_o (),
    .run_o      (run),
    .started_o  (started)
  );

  // Until the first ld after reset the registers hold their reset values, and before the first
  // reset edge they are unknown, so the DCO and the outputs take the presets until then.
  wire        loop_known = started && !$isunknown({fine, mod, nr, nf, trim_r, trim_f, gear});
  wire [9:0]  fine_used  = loop_known ? fine : WordPreset[14:5];
  wire [2:0]  mod_used   = loop_known ? mod : 3'(Nint - 12);

  // ---------------------------------------------------------------- DCO table
  real table_hz [1024];
  bit  table_ready = 1'b0;

  initial begin : read_table
    int  file, found, code;
    real hz;
    file = $fopen("dco_table.txt", "r");
    if (file == 0) $fatal(1, "dco_table.txt: cannot open");
    for (code = 0; code < 1024; code++) begin
      found = $fscanf(file, "%f\n", hz);
      if (found != 1 || !(hz > 1.0e6 && hz < 1.0e10)) begin
        $fatal(1, "dco_table.txt: line %0d is not a frequency in Hz", code + 1);
      end
      table_hz[code] = hz;
    end
    found = $fscanf(file, "%f", hz);
    if (found == 1) $fatal(1, "dco_table.txt: more than 1024 lines");
    $fclose(file);
    table_ready = 1'b1;
  end

  function automatic real period_of(logic [9:0] code);
    return 1.0e15 / table_hz[code];
  endfunction

  // ---------------------------------------------------------------- DCO and divider
  // SettleFs after an ld edge the part of the DCO period still to run is rescaled to the new
  // code, which loses the phase that the DAC's settling loses once it has run out. The code is
  // read 1 fs later, once the loop's registers have taken the edge.
  int unsigned count = 0;
  int unsigned modulus = 12;
  real         t_ld_next = -1.0;
  real         t_div_last;

  initial begin : dco
    real t_edge, t_from, t_next, done, period;
    #(StartFs);
    wait (table_ready);
    t_edge = StartFs;
    count  = modulus - 1;
    forever begin
      count++;
      if (count >= modulus) begin
        count = 0;
        div <= #(DivDelayFs) 1'b1;
        div <= #(DivDelayFs + DivWidthFs) 1'b0;
        ld  <= #(DivDelayFs + LdDelayFs) 1'b1;
        ld  <= #(DivDelayFs + LdDelayFs + LdWidthFs) 1'b0;
        t_ld_next = $realtime + DivDelayFs + LdDelayFs + SettleFs;
      end

      t_from = t_edge;
      done   = 0.0;
      period = period_of(fine_used);
      t_next = t_from + period;
      while (t_ld_next >= t_from && t_ld_next < t_next) begin
        #(t_ld_next - $realtime + 1.0);
        done     += (t_ld_next - t_from) / period;
        t_from    = t_ld_next;
        period    = period_of(fine_used);
        t_next    = t_from + (1.0 - done) * period;
        t_ld_next = -1.0;
      end
      if (t_next > $realtime) #(t_next - $realtime);
      t_edge = t_next;
    end
  end

  // The modulus is latched at div, for the cycle that div starts, as the transistor divider does.
  // The count of that cycle has begun with the DCO edge before div, so DivDelayFs must stay under
  // twelve DCO periods.
  always @(posedge div) begin
    modulus    = 12 + mod_used;
    t_div_last = $realtime;
  end

  // ---------------------------------------------------------------- log
  // One line a divider cycle, written at the ld that cycle carries: the word and decision the loop
  // takes at that ld, then the code and period it sets for the rest of the cycle.
  int  log_file;
  int  cycle_modulus;
  real log_div;

  initial begin
    log_file = $fopen("settle_log.txt", "w");
    if (log_file == 0) $fatal(1, "settle_log.txt: cannot open");
  end

  always @(posedge ld) begin : log_cycle
    logic [14:0] word_taken;
    logic [1:0]  gear_taken;
    logic        early_taken;
    word_taken  = word;
    gear_taken  = loop_known ? gear : 2'(GearPreset);
    early_taken = early;
    log_div     = t_div_last;
    cycle_modulus = modulus;
    #1;
    $fdisplay(log_file, "%0.0f %0d %0d %0d %0d %0d %0.3f", log_div, cycle_modulus, fine_used,
              word_taken, gear_taken, early_taken, period_of(fine_used));
    $fflush(log_file);
  end

  // ---------------------------------------------------------------- outputs
  wire [27:0] preset_word = {2'b00, 3'd0, 5'd0, TrimRPreset, TrimFPreset, 2'(GearPreset)};
  wire [25:0] loop_word   = {FreezeLines ? 3'd0 : nr, FreezeLines ? 5'd0 : nf, trim_r, trim_f, gear};
  wire [27:0] out_word    = {div, ld, loop_known ? loop_word : preset_word[25:0]};

  assign out_hi_o = out_word[27:18];
  assign out_lo_o = out_word[17:0];

endmodule
