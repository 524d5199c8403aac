# ----------------------------------------------------------------------------
# Makefile  Build, simulate and sign off Wanlock
# ----------------------------------------------------------------------------
PYTHON  := /usr/bin/python3
KLAYOUT := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
SIGNOFF := signoff
CONFIG  := signoff/wanlock.toml
CONFIGS := signoff/wanlock.toml signoff/ota.toml signoff/storage_array.toml
SIM     := build/sim
GDS     := build/gds

.PHONY: all sim test unit logic layout pictures signoff crossed pending clean

all: $(SIM)/sequencer.vvp layout

# ---------------------------------------------------------------- logic image for d_cosim
$(SIM)/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(SIM)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- drawn blocks
layout: $(GDS)/ota.gds $(GDS)/storage_array.gds

$(GDS)/%.gds: layout/%.py layout/layers.py
	$(KLAYOUT) $<

pictures: layout
	$(KLAYOUT) scripts/layout_png.py $(GDS)/ota.gds doc/img/ota_layout.png
	$(KLAYOUT) scripts/layout_png.py $(GDS)/storage_array.gds doc/img/storage_array_layout.png

# ---------------------------------------------------------------- whole loop at typical
sim: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt | tr ',' '\n' | grep -E 'residual|fb_mv|idd|low_code'

# ---------------------------------------------------------------- crossed corners, outside CI
crossed: all
	$(PYTHON) scripts/crossed.py

# ---------------------------------------------------------------- tests and sign-off
test: all unit logic signoff pending

unit:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/run_sequencer_tb.sh

signoff: all
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
