PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/sample_hold.toml

.PHONY: all install size views layout figures characterise verify study tables tables-full test signoff clean

# the main job: size the block from the default specification, then miller_ota's figures
all: size figures

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e '.[test]'
	touch $@

# SPICE views, benches and xschem views from the design file
views: install
	$(PY) -m quiet_sampler.cli views

layout: views
	$(PY) -m quiet_sampler.cli layout

# figures of miller_ota from the extracted layout at tt
figures: layout
	signoff sim $(CONFIG) ota_ac --corner tt

characterise: views
	$(PY) -m quiet_sampler.cli characterise --crossings

# the engine's predictions against ngspice on the schematic at the CI corners; misses must be rows of signoff/pending
verify: views
	$(PY) -m quiet_sampler.cli verify

# both compensation styles at the CI corners and the sf and fs crossings (doc/compensation_study.rst)
study: views
	$(PY) -m quiet_sampler.cli study

# gm/ID tables into build/tables: the CI grid, and the full grid for design work
tables: install
	$(PY) -m quiet_sampler.cli tables --grid ci

tables-full: install
	$(PY) -m quiet_sampler.cli tables --grid full

size: tables
	$(PY) -m quiet_sampler.cli size

# committed views must equal the ones just generated; the design file is compared figure by figure in pytest,
# and pytest reads the sizing of this run rather than sizing again
test: layout tables
	git diff --exit-code --stat -- cells/ benches/ xschem/
	$(PY) -m quiet_sampler.cli verify
	$(PY) -m quiet_sampler.cli size --out build/designs/sample_hold_5msps.toml --results build/designs/sample_hold_5msps.pickle
	$(PY) -m pytest -q -rxX
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)

signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build spec
