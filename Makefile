# ==============================================================================
# Makefile                               Rovsig build, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
CONFIG  := signoff/rovsig.toml
CORNER  ?= tt
BENCH   ?= loop
BUILD   := build

RTL     := rtl/rovsig_sinc3.sv
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS     := $(BUILD)/gds/rovsig_integ1.gds
MERGED  := $(BUILD)/merged/rovsig_integ1.spice

# flow/ is also a folder, so its target must be phony.
.PHONY: all rtl rtl-vectors rtl-bench flow layout extract layout-png test signoff check sim loop-tt plots pending clean

all: rtl layout

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
rtl: $(BUILD)/rtl/rovsig_sinc3.json

$(BUILD)/rtl/rovsig_sinc3.json: $(RTL)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/rovsig_sinc3.vvp $(RTL)
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL); synth -top rovsig_sinc3; check -assert; write_json $@" \
	  > $(BUILD)/rtl/yosys.log

rtl-vectors:
	$(PYTHON) scripts/rtl_vectors.py

rtl-bench:
	$(PYTHON) benches/rtl.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Magic writes the GDS from the script alone, and a Tcl error stops it with
# no file. signoff extracts and matches the drawn core, and its parallel
# fingers are merged into the netlist that the benches simulate.
layout: $(GDS)

$(GDS): layout/rovsig_integ1.tcl
	rm -rf $(BUILD)/gds && mkdir -p $(BUILD)/gds
	cd $(BUILD)/gds && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/rovsig_integ1.tcl > magic.log 2>&1 < /dev/null
	@if grep -q "^Error" $(BUILD)/gds/magic.log || [ ! -s $@ ]; then \
	  cat $(BUILD)/gds/magic.log; echo "layout: Magic did not write $@"; rm -f $@; exit 1; fi

extract: $(MERGED)

$(MERGED): $(GDS) ip/rovsig_integ1.spice ip/rovsig_ota1.spice scripts/merge_fingers.py
	signoff extract signoff/rovsig_integ1.toml rovsig_integ1 -D merged=
	mkdir -p $(BUILD)/merged
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/rovsig_integ1.spice $@

layout-png: $(GDS)
	$$PYTHON_EXE scripts/layout_png.py $(GDS) doc/figures/rovsig_integ1_layout.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: rtl
	$(PYTHON) -m pytest -q tests

# The kit's deck passes two wide lines closer than M1.e, M1.f, Mn.e or Mn.f
# (see scripts/wide_spacing.py), so those rules are checked once more here.
signoff: extract
	$(PYTHON) scripts/extracted_caps.py $(MERGED)
	$(PYTHON) scripts/wide_spacing.py $(GDS)
	cat signoff/pending
	signoff run signoff/rovsig_integ1.toml
	signoff run $(CONFIG)

check: rtl test signoff

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------
sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop-tt:
	signoff sim $(CONFIG) loop --corner tt --at dc_input=0.07

# PYTHON must have matplotlib (doc/requirements.txt), which CI leaves out.
SPEC ?= build/signoff/rovsig/spec
plots:
	$(PYTHON) scripts/plot_figures.py $(SPEC) doc/figures

flow:
	$(PYTHON) benches/flow.py

clean:
	rm -rf $(BUILD)
