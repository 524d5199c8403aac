# ----------------------------------------------------------------------------
# Makefile  Build, simulate and sign off Wanlock
# ----------------------------------------------------------------------------
PYTHON  := /usr/bin/python3
SIGNOFF := signoff
CONFIG  := signoff/wanlock.toml
SIM     := build/sim

.PHONY: all sim test unit logic signoff pending clean

all: $(SIM)/sequencer.vvp $(SIM)/sequencer_step.vvp

# ---------------------------------------------------------------- logic images for d_cosim
$(SIM)/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(SIM)
	iverilog -g2012 -o $@ $<

$(SIM)/sequencer_step.vvp: rtl/sequencer.sv
	mkdir -p $(SIM)
	iverilog -g2012 -Psequencer.LOCK_CYCLES=200 -o $@ $<

# ---------------------------------------------------------------- whole loop at typical
sim: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt | tr ',' '\n' | grep -E 'residual|fb_mv|idd|low_code'

# ---------------------------------------------------------------- tests and sign-off
test: all unit logic signoff pending

unit:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/run_sequencer_tb.sh

signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
