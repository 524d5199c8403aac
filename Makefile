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

.PHONY: all sim model long flow plots test unit logic layout pictures signoff crossed pending clean history-sources history-seeds

all: $(SIM)/sequencer.vvp layout

# ---------------------------------------------------------------- logic image for d_cosim
$(SIM)/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(SIM)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- drawn blocks
layout: $(GDS)/ota.gds $(GDS)/storage_array.gds

$(GDS)/%.gds: layout/%.py layout/layers.py
	$(KLAYOUT) $<

# ---------------------------------------------------------------- datasheet curves from a signoff run
RUNS := build/signoff/wanlock/spec

plots:
	$(PYTHON) scripts/plots.py --all --runs $(RUNS) --long $(LONG)/random_tt/random.json --out doc/img

pictures: layout
	$(KLAYOUT) scripts/layout_png.py $(GDS)/ota.gds doc/img/ota_layout.png
	$(KLAYOUT) scripts/layout_png.py $(GDS)/storage_array.gds doc/img/storage_array_layout.png

# ---------------------------------------------------------------- whole loop at typical
sim: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt | tr ',' '\n' | grep -E 'residual|fb_mv|idd|low_code'

# ---------------------------------------------------------------- model at typical
model: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt | tr ',' '\n' | grep -E 'residual|agreement'

# ---------------------------------------------------------------- long model records, outside CI
# Each record takes the model card that the model bench fits at its corner.
MODEL_RUN := build/signoff/wanlock.sim.model/spec/model
LONG      := build/long

long: all
	mkdir -p $(LONG)/cards
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	cp $(MODEL_RUN)/tt/model_card.spice $(LONG)/cards/tt.spice
	$(SIGNOFF) sim $(CONFIG) model --corner fast
	cp $(MODEL_RUN)/fast/model_card.spice $(LONG)/cards/fast.spice
	$(PYTHON) scripts/long_records.py random $(LONG)/cards/tt.spice $(LONG)/random_tt --vdd 1.80
	$(PYTHON) scripts/long_records.py hold $(LONG)/cards/fast.spice $(LONG)/hold_fast --vdd 1.98

# ---------------------------------------------------------------- history bench
# The logic sources follow the sequencer's cycle counts, so they are written
# again whenever the RTL changes and committed with the bench.
history-sources: benches/history_sources.spice

benches/history_sources.spice: rtl/sequencer.sv scripts/history_sources.py
	$(PYTHON) scripts/history_sources.py $@

# 40 mismatch seeds at the slow corner, outside CI (about 330 CPU minutes)
SEEDS := build/history_seeds

history-seeds: all
	$(SIGNOFF) sim $(CONFIG) history --corner slow --samples 40 --out $(SEEDS)
	$(PYTHON) scripts/history_seeds.py $(SEEDS)/spec/values.csv

# ---------------------------------------------------------------- stock OpenROAD flow of the sequencer
flow:
	$(PYTHON) flow/run.py build/flow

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
