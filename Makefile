# ============================================================================
# Makefile - netlists, tests and sign-off of the Westor macro
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CELLS   := bitcell precharge write_driver sense_amp output_latch input_latch \
           predecoder predecoder_static wordline_driver sae_chain control header power_control
GATES   := inv nand2 nand3 nor2
NETLIST := $(CELLS:%=build/xschem/%.spice)
XSCHEM  := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc

.PHONY: all netlists test signoff typical plots clean energy-split

all: netlists

# Measurements and tests run from a venv of their own, and signoff's post
# scripts find its python3 first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

netlists: $(NETLIST)

# Every leaf depends on the gate schematics, which only some of them use.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc $(GATES:%=xschem/%.sch) $(GATES:%=xschem/%.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@

# ----------------------------------------------------------------------------
# Column layout
# ----------------------------------------------------------------------------

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot

layout: build/layout/column.gds

build/layout/column.gds: layout/column.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/column.tcl
	@test -s $@

layout-plot: build/layout/column.gds
	$(PYTHON_EXE) layout/plot.py build/layout/column.gds doc/column_layout.png

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test: netlists $(PYTHON)
	$(PYTHON) -m pytest -q tests

# One typical write and read at tt. It exits 0 when every word reads back,
# whatever row is still pending.
typical: netlists layout $(PYTHON)
	$(PYTHON) measure/typical.py

# One run a core, as in CI, and 2.5 GB of memory for each macro run.
JOBS := $(shell cores=$$(nproc); memory=$$(awk '/MemAvailable/ { print int($$2 / 1048576 * 2 / 5) }' /proc/meminfo); \
          echo $$(( memory < cores ? (memory > 0 ? memory : 1) : cores )))

signoff: netlists layout $(PYTHON)
	signoff run signoff/westor.toml -j $(JOBS)
	signoff run signoff/column.toml -j $(JOBS)

# Read energy by block at tt, a design run whose figures go into the attempts
# record of the read energy.
energy-split: netlists $(PYTHON)
	$(PYTHON) bench/energy_split.py
	signoff sim bench/energy_split.toml energy_split --corner tt --out build/energy/sim

# Datasheet curves from the last sign-off run, which must have been made first.
plots: $(PYTHON)
	$(VENV)/bin/pip install -q matplotlib
	$(PYTHON) doc/plots.py

# ----------------------------------------------------------------------------
# Yield rule of the FAST split
# ----------------------------------------------------------------------------

.PHONY: yield-rule bist-parameters

# 30 column samples and 30 offset samples at each of ss_cold, sf_cold and
# fs_cold, and the floor of the nominal slice found by shortening its window.
YIELD_JOBS ?= $(JOBS)

yield-rule: netlists layout $(PYTHON)
	$(PYTHON) measure/yield_rule.py --jobs $(YIELD_JOBS) --out build/yield_rule

# ----------------------------------------------------------------------------
# Word-line pulse under mismatch
# ----------------------------------------------------------------------------

.PHONY: wl-pulse-mismatch

# 30 samples at each of ss_cold, sf_cold and fs_cold, on the macro reduced
# to one whole column and 15 one-cell columns, three runs at once.
wl-pulse-mismatch: netlists layout $(PYTHON)
	signoff sim bench/wl_pulse_mismatch.toml wl_pulse -j 3 --out build/wl_pulse_mismatch

# ----------------------------------------------------------------------------
# Range crossings
# ----------------------------------------------------------------------------

.PHONY: crossings

CROSSINGS        := ss_cold_1v62 ss_cold_1v98 ff_hot_1v62 \
                    sf_cold_1v62 sf_cold_1v98 sf_hot_1v62 sf_hot_1v98 \
                    fs_cold_1v62 fs_cold_1v98 fs_hot_1v62 fs_hot_1v98 \
                    ss_cold_low_rc ff_hot_high_rc
empty            :=
comma            := ,
CROSSING_CORNERS := $(subst $(empty) $(empty),$(comma),$(strip $(CROSSINGS)))

# Three runs at once whatever JOBS says, because each macro run takes 2.5 GB.
# pipefail keeps a failed simulation from hiding behind tee.
crossings: SHELL := /bin/bash
crossings: .SHELLFLAGS := -o pipefail -c
crossings: netlists layout $(PYTHON)
	@mkdir -p build/crossings
	signoff sim bench/crossings/column.toml column --corner $(CROSSING_CORNERS) -j 3 \
	    --out build/crossings/column 2>&1 | tee build/crossings/column.log
	signoff sim bench/crossings/macro.toml snm sa_offset read_access wake --corner $(CROSSING_CORNERS) -j 3 \
	    --out build/crossings/macro 2>&1 | tee build/crossings/macro.log

# ----------------------------------------------------------------------------
# Self-test
# ----------------------------------------------------------------------------

.PHONY: bist

# Bench, reset test and flow, two jobs whatever the machine has.
bist:
	signoff sim signoff/westor.toml bist bist_flow -j 2 --out build/bist

clean:
	rm -rf build

# Model parameters of the self-test bench, from the model bench at tt. The
# file is generated and committed, because the self-test bench has no corner.
bist-parameters: netlists layout $(PYTHON)
	signoff sim signoff/westor.toml model --corner tt --out build/model_tt
	sed -e '1s|.*|// westor_bist_parameters.svh - generated by make bist-parameters from the model bench at tt, never edited|' \
	    -e 's/^defparam dut\./defparam macro./' build/model_tt/spec/model/tt/model_parameters.svh > tb/westor_bist_parameters.svh
