# ----------------------------------------------------------------------------
# Makefile  build, test and sign off Boxtick
# ----------------------------------------------------------------------------
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
RTL      := $(sort $(wildcard rtl/*.sv))
BUILD    := build
LOOP_RUN := $(BUILD)/long/loop_tt

export TMPDIR := /tmp
SHELL        := /bin/bash
.SHELLFLAGS  := -o pipefail -c

.PHONY: all loop rtl test pytest signoff frozen-lines clean

# ---------------------------------------------------------------- main job
all: loop doc/figures/lock_transient.png

# The loop bench runs past signoff's per-bench limit, so this runs its command directly at tt.
# CYCLES=N shortens the closed-loop part to N reference cycles, for a quicker look.
CYCLES   ?= 100
LOOP_ENV := BOXTICK_LOOP_CYCLES=$(CYCLES)

loop:
	mkdir -p doc/runs
	$(LOOP_ENV) $(PYTHON) tools/long_run.py loop tt $(LOOP_RUN) | tee doc/runs/loop_tt_$(CYCLES)cycles.txt

doc/figures/lock_transient.png: $(LOOP_RUN)/loop.raw tools/plot_lock.py
	$(PYTHON) tools/plot_lock.py $(LOOP_RUN) $@

$(LOOP_RUN)/loop.raw:
	$(MAKE) loop

# ---------------------------------------------------------------- logic from source
rtl: $(BUILD)/rtl/boxtick_loop.json $(BUILD)/rtl/loop_cosim.vvp

$(BUILD)/rtl/boxtick_loop.json: $(RTL)
	mkdir -p $(@D)
	yosys -q -l $(BUILD)/rtl/yosys.log -p "read_slang $(RTL) --top boxtick_loop; synth -top boxtick_loop; write_json $@"

$(BUILD)/rtl/loop_cosim.vvp: $(RTL) benches/loop_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s loop_cosim benches/loop_cosim.sv $(RTL)

# ---------------------------------------------------------------- tests and sign-off
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p $(BUILD)
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.txt || exit 1; \
	done

# ---------------------------------------------------------------- recorded runs
frozen-lines:
	mkdir -p doc/runs
	BOXTICK_LOOP_LINES=frozen $(LOOP_ENV) $(PYTHON) tools/long_run.py loop tt $(BUILD)/long/frozen_tt \
	    | tee doc/runs/frozen_lines_tt_$(CYCLES)cycles.txt

clean:
	rm -rf $(BUILD)
