VENV := .venv
PYTHON := $(VENV)/bin/python
RUN := PYTHONPATH=src $(PYTHON)

.PHONY: build crossings datasheet rings signoff size strongarm symbols symmetry test wiring

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

# The sources under src/ come first, so that a patched copy builds from its own code.
build: $(VENV)/installed
	$(RUN) -m motcap build

# xschem symbols of the blocks, which are kept in symbols/ and checked against the netlists by the tests.
symbols: build
	$(RUN) -m motcap symbols

rings: build
	$(RUN) -m motcap check rings build/gds/*.gds

# Extracted capacitance of the integrator's p and n nets, side by side; not part of signoff.
symmetry: build
	signoff extract signoff/sc_integrator.toml sc_integrator
	$(RUN) -m motcap check symmetry build/signoff/sc_integrator.extract.sc_integrator/netlists/sc_integrator.spice

# Wiring capacitance of the integrator's nets from its extraction, which the sizing loop adds to the schematic.
wiring: build
	signoff extract signoff/sc_integrator.toml sc_integrator
	$(RUN) -m motcap wiring build/signoff/sc_integrator.extract.sc_integrator/netlists/sc_integrator.spice \
		--source "signoff extract of sc_integrator at commit $$(git rev-parse --short HEAD)"

# The least-area study of the integrator; TRIALS and SAMPLER may be given, and `motcap size --apply` writes the best.
TRIALS ?= 300
SAMPLER ?= tpe
size: $(VENV)/installed
	$(RUN) -m motcap size designs/sc_integrator.sizing.toml --trials $(TRIALS) --sampler $(SAMPLER)

# The shortest bench of each block at the crossings of the ranges, outside CI; figures in doc/crossings.md.
CROSSINGS := sf_cold,sf_hot,fs_cold,fs_hot,ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,supply_low,supply_high
crossings: build
	signoff sim signoff/crossings.toml ota_ac aux_dc switch_ron integrator_step --corner $(CROSSINGS) -j 3

signoff: build rings
	signoff run signoff/sc_integrator.toml

# The comparator's sign-off, outside CI while one of its runs on the extracted cell takes about a minute.
strongarm: build rings
	signoff run signoff/strongarm.toml

# Datasheets of the three blocks from the last sign-off run and its waveforms; CI writes them into build/.
DATASHEET_OUT ?= doc/datasheet
datasheet: $(VENV)/installed
	$(RUN) -m motcap datasheet signoff/sc_integrator.toml --out $(DATASHEET_OUT)

test: $(VENV)/installed
	$(RUN) -m pytest -q
