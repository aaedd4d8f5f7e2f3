PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

GENERATED := model/branches.csv cells/warlet_caps.spice cells/warlet_int1.spice cells/warlet_int2.spice \
	cells/warlet_int3.spice cells/warlet_core.spice benches/response.tones benches/response_stimulus.inc \
	benches/hd3.tones benches/hd3_stimulus.inc

.PHONY: all build layout check-generated test pytest signoff response crossings spectra yield datasheet clean seq seq-test seq-bench \
	seq-flow startup op-table

all: build response

# GENERATED SOURCES
build: model/branches.csv cells/warlet_core.spice benches/response.tones build/layout/warlet_caps.gds \
	build/seq/warlet_seq.spice build/seq/warlet_seq.vvp

model/branches.csv: model/coefficients.py
	$(PYTHON) model/coefficients.py --table $@

cells/warlet_core.spice cells/warlet_caps.spice cells/warlet_int1.spice cells/warlet_int2.spice cells/warlet_int3.spice &: cells/ladder.py model/branches.csv
	$(PYTHON) cells/ladder.py

benches/response.tones benches/response_stimulus.inc benches/hd3.tones benches/hd3_stimulus.inc &: benches/stimulus.py model/tones.py
	$(PYTHON) benches/stimulus.py

# CAPACITOR ARRAY
build/layout/warlet_caps.gds: layout/caps.py model/branches.csv
	$(PYTHON) layout/caps.py --out $@

# SEQUENCER
build/seq/warlet_seq.v build/seq/warlet_seq.json &: rtl/warlet_seq.sv rtl/synth.tcl
	mkdir -p build/seq
	yosys -q -l build/seq/synth.log -c rtl/synth.tcl -- build/seq

build/seq/warlet_seq.spice: rtl/netlist_spice.py build/seq/warlet_seq.json
	$(PYTHON) rtl/netlist_spice.py build/seq/warlet_seq.json $@

# Icarus image of the RTL for the start-up bench's d_cosim
build/seq/warlet_seq.vvp: rtl/warlet_seq.sv
	mkdir -p build/seq
	iverilog -g2012 -o $@ $<

seq: build/seq/warlet_seq.spice build/seq/warlet_seq.vvp

# Icarus alone, on the RTL, while editing it
seq-test:
	mkdir -p build/seq
	iverilog -g2012 -o build/seq/tb.vvp rtl/warlet_seq.sv tests/rtl/tb_warlet_seq.sv && vvp -n build/seq/tb.vvp | tail -3
	iverilog -g2012 -o build/seq/reset.vvp rtl/warlet_seq.sv tests/rtl/tb_warlet_seq_reset.sv && vvp -n build/seq/reset.vvp | tail -2

seq-bench: build
	signoff sim signoff/warlet.toml seq_bench --out build/seq_bench

seq-flow: build
	signoff sim signoff/warlet.toml seq_flow --out build/seq_flow

startup: build
	signoff sim signoff/warlet.toml startup --corner tt --out build/startup

# From the run folder that make startup leaves.
doc/startup_cm.png: benches/startup_plot.py benches/startup_post.py
	$(PYTHON) benches/startup_plot.py build/startup/spec/startup/tt $@

# Redraws unconditionally, so a changed script never leaves an older GDS in place.
layout:
	$(PYTHON) layout/caps.py

doc/warlet_caps.png: layout/render.py build/layout/warlet_caps.gds
	$(PYTHON) layout/render.py build/layout/warlet_caps.gds $@

# Regenerates every committed generated file from its generator and fails if any differs.
check-generated:
	$(PYTHON) model/coefficients.py --table model/branches.csv
	$(PYTHON) cells/ladder.py
	$(PYTHON) benches/stimulus.py
	git diff --exit-code -- $(GENERATED)

# MAIN JOB: the whole filter at the typical corner
response: build
	signoff sim signoff/warlet.toml response --corner tt

# CROSSINGS (outside CI)
# The short block benches at the crossings of supply, temperature, process and passives that the locked corners
# leave out. A missed figure is marked in the table, and the run is named in it.
JOBS ?= 4
crossings: build
	-signoff sim benches/crossings.toml switch_ron clkgen stability settling startup -j $(JOBS) --out build/crossings
	$(PYTHON) benches/crossings_table.py build/crossings/spec/values.csv \
		--run "make crossings on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes'), $$(date -u +%F)" \
		> doc/crossings_table.rst

# MODEL LONG RECORDS (outside CI)
# One signoff sim call a corner, each into its own folder, because a call empties its output folder first.
MODEL_JOBS ?= 2
RUN_NAME = make $@ on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo ' with local changes'), $$(date -u +%F)

spectra: build
	-signoff sim benches/datasheet.toml model_spectra --corner tt -j $(MODEL_JOBS) --out build/datasheet/model_spectra_tt
	-signoff sim benches/datasheet.toml model_spectra --corner ss_hot -j $(MODEL_JOBS) --out build/datasheet/model_spectra_ss_hot
	$(PYTHON) benches/model_runs.py spectra --run "$(RUN_NAME)"; status=$$?; \
		plot=build/datasheet/model_spectra_tt/spec/model_spectra/tt/spectrum.png; \
		if [ -f $$plot ]; then cp $$plot doc/model_spectrum.png; fi; exit $$status

yield: build
	-signoff sim benches/datasheet.toml model_yield --corner tt -j $(MODEL_JOBS) --out build/datasheet/model_yield_tt
	$(PYTHON) benches/model_runs.py yield --run "$(RUN_NAME)"

# DATASHEET
# The plots read the run folder of a whole signoff run of signoff/warlet.toml, which `make test` leaves.
SIGNOFF_RUN ?= build/signoff/warlet
SIGNOFF_RUN_NAME ?= the signoff run in $(SIGNOFF_RUN) on $$(git rev-parse --short HEAD)
datasheet: build
	signoff sim benches/datasheet.toml power_split --corner tt -j 1 --out build/datasheet/power_split_tt
	$(PYTHON) benches/area_estimate.py
	$(PYTHON) benches/datasheet_figures.py --run $(SIGNOFF_RUN) --name "$(SIGNOFF_RUN_NAME)"
	$(PYTHON) benches/op_table.py $(SIGNOFF_RUN) --name "$(SIGNOFF_RUN_NAME)"

# The operating-point tables alone, from op runs at tt and ss_cold.
op-table: build
	-signoff sim signoff/warlet.toml op --corner tt -j 1 --out build/op/tt
	-signoff sim signoff/warlet.toml op --corner ss_cold -j 1 --out build/op/ss_cold
	$(PYTHON) benches/op_table.py build/op/tt build/op/ss_cold --name "$(RUN_NAME)"

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, because the array's is short and single-threaded.
signoff: build
	@pids=""; for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		(echo "== signoff run $$config"; signoff run $$config) > $$log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; exit $$status

test: check-generated pytest signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
