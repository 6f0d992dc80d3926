# ----------------------------------------------------------------------------
# config.mk  Boxtick logic through the stock sky130hd flow
# ----------------------------------------------------------------------------
BOXTICK_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
BOXTICK_ROOT := $(abspath $(BOXTICK_FLOW)/..)
BOXTICK_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME                        = boxtick_top
export DESIGN_NICKNAME                    = boxtick
export PLATFORM                           = sky130hd

export VERILOG_FILES                      = $(sort $(wildcard $(BOXTICK_ROOT)/rtl/*.sv))
export SDC_FILE                           = $(BOXTICK_FLOW)/boxtick.sdc
export SYNTH_HDL_FRONTEND                 = slang

# Skip the generic abc pass. It ran for over four minutes on the FLL's wide products without
# finishing, and the flow's own mapping to the kit's cells still follows.
export SYNTH_ARGS                         = -noabc

# ---------------------------------------------------------------- corners
export CORNERS                            = slow fast
export SLOW_LIB_FILES                     = $(BOXTICK_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES                     = $(BOXTICK_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan and routing
# A sparse core and padded cells leave the detailed router room for pin access on met1.
export CORE_UTILIZATION                   = 30
export PLACE_DENSITY                      = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL                      = $(BOXTICK_FLOW)/fastroute.tcl

# ---------------------------------------------------------------- repair
export SETUP_SLACK_MARGIN                 = 0.05
export HOLD_SLACK_MARGIN                  = 0.10
# Repair only the worst 5 % of failing endpoints after the tree. The whole population took minutes
# on paths that no repair can close.
export TNS_END_PERCENT                    = 5

# Skip the repair after global route. With clocks missed by over 10 ns it ran for minutes on
# one endpoint, and such a repair has stopped the detailed router with DRT-9419 on this kit.
export SKIP_INCREMENTAL_REPAIR            = 1
export OR_SEED                            = 1
