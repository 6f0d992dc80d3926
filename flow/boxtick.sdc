# ----------------------------------------------------------------------------
# boxtick.sdc  clocks, ports and derate of the Boxtick logic
# ----------------------------------------------------------------------------
current_design boxtick_top

# ---------------------------------------------------------------- clocks
# clk_ld is timed at its running bound. While the loop runs, ld comes every N_k DCO periods, at
# least 12/13 of a reference cycle (18.46 ns), less the FLL's exit error of 0.1 %. Before ALIGN
# the filter, the LMS and the regulator reload on every ld and the modulator restarts with the
# mmd, so the faster ld of BAND and the FLL needs nothing from their long paths.
set ref_period 20.000
set ld_period  18.440
set pre_period  7.692

create_clock -name clk_ref -period $ref_period [get_ports clk_ref_i]
create_clock -name clk_ld  -period $ld_period  [get_ports clk_ld_i]
create_clock -name clk_pre -period $pre_period [get_ports clk_pre_i]

# Every crossing between the three domains goes through a two-flop synchroniser, a Gray count
# or a held copy announced by a synchronised toggle, so the clocks are asynchronous groups.
set_clock_groups -asynchronous -group clk_ref -group clk_ld -group clk_pre

set_clock_uncertainty 0.10 [all_clocks]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------- clk_ref ports
set apb_inputs  [get_ports {psel_i penable_i pwrite_i paddr_i[*] pwdata_i[*]}]
set ref_outputs [get_ports {prdata_o[*] pready_o pslverr_o band_o[*] bias_en_o mmd_rst_o
                             pre_rst_o dco_fast_o lock_o lol_o monitor_alarm_o}]
set_input_delay  [expr 0.2 * $ref_period] -clock clk_ref $apb_inputs
set_output_delay [expr 0.2 * $ref_period] -clock clk_ref $ref_outputs

# ---------------------------------------------------------------- clk_ld ports
# The decision settles 3 ns after div and ld follows div by 4.4 ns at 900 MHz, so early_i is
# valid 1.4 ns before the capturing edge and changes no sooner than 4.4 ns before it.
set_input_delay -max [expr $ld_period - 1.4] -clock clk_ld [get_ports early_i]
set_input_delay -min [expr $ld_period - 4.4] -clock clk_ld [get_ports early_i]

# The mmd latches mod on div, 4 DCO periods (4.4 ns at 900 MHz) before the next ld, and the
# line selects must settle before the following edge enters the lines.
set ld_outputs [get_ports {fine_o[*] mod_o[*] nr_o[*] nf_o[*] trim_r_o[*] trim_f_o[*]}]
set_output_delay 5.0 -clock clk_ld $ld_outputs

# ---------------------------------------------------------------- asynchronous inputs
# ph_i feeds only a two-flop synchroniser in clk_ref, and rst_ni only the reset synchronisers.
set_input_delay 0.0 -clock clk_pre [get_ports {ph_i[*]}]
set_false_path -from [get_ports {ph_i[*] rst_ni}]
set_input_delay 0.0 -clock clk_ref [get_ports rst_ni]
