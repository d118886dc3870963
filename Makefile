# ============================================================================
# Makefile - netlists, tests and sign-off of the Westor macro
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CELLS   := bitcell precharge write_driver sense_amp output_latch input_latch \
           predecoder wordline_driver sae_chain control header power_control
NETLIST := $(CELLS:%=build/xschem/%.spice)
XSCHEM  := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc

.PHONY: all netlists schematics test signoff typical plots clean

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

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@

# The schematics are typed out from the device tables; rerun after editing them.
schematics:
	/usr/bin/python3 xschem/draw.py

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test: netlists $(PYTHON)
	$(PYTHON) -m pytest -q tests

typical: netlists $(PYTHON)
	signoff sim signoff/westor.toml read_access --corner tt

# Six runs at once, as in CI, keep the 2.5 GB of each macro run inside memory.
signoff: netlists $(PYTHON)
	signoff run signoff/westor.toml -j 6

# Datasheet curves from the last sign-off run, which must have been made first.
plots: $(PYTHON)
	$(VENV)/bin/pip install -q matplotlib
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
