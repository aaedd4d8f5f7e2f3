PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

GENERATED := model/branches.csv cells/warlet_caps.spice cells/warlet_int1.spice cells/warlet_int2.spice \
	cells/warlet_int3.spice cells/warlet_core.spice benches/response.tones benches/response_stimulus.inc \
	benches/hd3.tones benches/hd3_stimulus.inc

.PHONY: all build layout check-generated test pytest signoff response crossings clean

all: build response

# GENERATED SOURCES
build: model/branches.csv cells/warlet_core.spice benches/response.tones build/layout/warlet_caps.gds

model/branches.csv: model/coefficients.py
	$(PYTHON) model/coefficients.py --table $@

cells/warlet_core.spice cells/warlet_caps.spice cells/warlet_int1.spice cells/warlet_int2.spice cells/warlet_int3.spice &: cells/ladder.py model/branches.csv
	$(PYTHON) cells/ladder.py

benches/response.tones benches/response_stimulus.inc benches/hd3.tones benches/hd3_stimulus.inc &: benches/stimulus.py model/tones.py
	$(PYTHON) benches/stimulus.py

# CAPACITOR ARRAY
build/layout/warlet_caps.gds: layout/caps.py model/branches.csv
	$(PYTHON) layout/caps.py --out $@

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

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: check-generated pytest signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
