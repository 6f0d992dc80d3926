# ----------------------------------------------------------------------------
# Makefile  build, test and sign off Boxtick
# ----------------------------------------------------------------------------
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
RTL      := $(sort $(wildcard rtl/*.sv))
BUILD    := build
CONFIG   := signoff/boxtick.toml
CORNERS  := tt ss ff
PDK_ROOT ?= /opt/pdk
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

export TMPDIR := /tmp
SHELL        := /bin/bash
.SHELLFLAGS  := -o pipefail -c

.PHONY: all install loop rtl layout layout-check test pytest signoff fits flow clean

# ---------------------------------------------------------------- main job
all: loop doc/figures/lock_transient.png

# Python packages of the benches, the model and the tests; .ci/run takes the same step
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt

# Both runs of the loop bench at tt, through the sign-off command's own bench runner
LOOP_RUN := $(BUILD)/sim/loop-tt

loop: install
	mkdir -p doc/runs
	signoff sim $(CONFIG) loop --corner tt --out $(LOOP_RUN) | tee doc/runs/loop_tt_make.txt

doc/figures/lock_transient.png: tools/plot_lock.py loop
	mkdir -p $(@D)
	$(PYTHON) tools/plot_lock.py $(LOOP_RUN) $@

# ---------------------------------------------------------------- logic from source
rtl: $(BUILD)/rtl/boxtick_top.json $(BUILD)/rtl/loop_cosim.vvp $(BUILD)/rtl/loop_settle.vvp

$(BUILD)/rtl/boxtick_top.json: $(RTL)
	mkdir -p $(@D)
	# The kit's Liberty, as cells only, gives the clock gates' cell its ports.
	yosys -q -l $(BUILD)/rtl/yosys.log -p "read_liberty -lib $(CELL_LIB); read_slang $(RTL) --top boxtick_top; synth -top boxtick_top; write_json $@"

$(BUILD)/rtl/loop_cosim.vvp: $(RTL) benches/loop_cosim.sv benches/loop_preset.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s loop_cosim benches/loop_cosim.sv benches/loop_preset.sv $(RTL)

$(BUILD)/rtl/loop_settle.vvp: $(RTL) benches/loop_settle.sv benches/loop_preset.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s loop_settle benches/loop_settle.sv benches/loop_preset.sv $(RTL)

# ---------------------------------------------------------------- layout from source
# The cancellation path drawn, and its LVS schematic: the circuit without its estimated wire loads.
layout: $(BUILD)/gds/cancel.gds $(BUILD)/gds/cancel.spice

$(BUILD)/gds/cancel.gds doc/figures/cancel_layout.png &: layout/cancel.py
	mkdir -p $(BUILD)/gds doc/figures
	$(PYTHON) layout/cancel.py $(BUILD)/gds/cancel.gds doc/figures/cancel_layout.png

$(BUILD)/gds/cancel.spice: circuits/cancel.spice
	mkdir -p $(@D)
	sed '/^Cw/d' $< > $@

# DRC, LVS and extraction of the drawn block. Its configuration joins signoff/ once the extracted
# delay-line bench fits inside CI's time (doc/notes/cancel-extracted-dline.rst).
layout-check: layout
	signoff run layout/cancel.toml --only drc,lvs,pex

# ---------------------------------------------------------------- tests and sign-off
# pytest takes one core for about 4 minutes, beside sign-off's first benches
test: install rtl layout
	$(MAKE) --no-print-directory -j2 --output-sync=target pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p $(BUILD)
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.txt || exit 1; \
	done

# ---------------------------------------------------------------- recorded runs
# The logic through the stock OpenROAD flow (about 34 minutes on 3 cores), its figures kept; the flow
# bench runs the same in CI.
flow: install
	mkdir -p doc/runs
	flow/run.sh $(BUILD)/flow
	$(PYTHON) benches/flow.py --read $(BUILD)/flow | tee doc/runs/flow.txt

# Fits of each corner for the logic bench's plant, from the model bench's run folders.
fits: install
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out $(BUILD)/sim/fits-$$corner || exit 1; \
	    $(PYTHON) tools/copy_fits.py $(BUILD)/sim/fits-$$corner tests/cases/fits_$$corner.json || exit 1; \
	done

clean:
	rm -rf $(BUILD)
