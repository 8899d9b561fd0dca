# ==============================================================================
# Makefile                               Rovsig build, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
CONFIG  := signoff/rovsig.toml
CORNER  ?= tt
BENCH   ?= loop
BUILD   := build

RTL     := rtl/rovsig_sinc3.sv

.PHONY: all rtl test signoff check sim loop-tt pending clean

all: rtl

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
rtl: $(BUILD)/rtl/rovsig_sinc3.json

$(BUILD)/rtl/rovsig_sinc3.json: $(RTL)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/rovsig_sinc3.vvp $(RTL)
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL); synth -top rovsig_sinc3; check -assert; write_json $@" \
	  > $(BUILD)/rtl/yosys.log

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: rtl
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	signoff run $(CONFIG)

check: rtl test signoff

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop-tt:
	signoff sim $(CONFIG) loop --corner tt --at dc_input=0.07

clean:
	rm -rf $(BUILD)
