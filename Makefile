VENV := .venv
PYTHON := $(VENV)/bin/python
RUN := PYTHONPATH=src $(PYTHON)

.PHONY: build rings signoff symmetry test

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

# The sources under src/ come first, so that a patched copy builds from its own code.
build: $(VENV)/installed
	$(RUN) -m motcap build

rings: build
	$(RUN) -m motcap check rings build/gds/*.gds

# Extracted capacitance of the integrator's p and n nets, side by side; not part of signoff.
symmetry: build
	signoff extract signoff/sc_integrator.toml sc_integrator
	$(RUN) -m motcap check symmetry build/signoff/sc_integrator.extract.sc_integrator/netlists/sc_integrator.spice

signoff: build rings
	signoff run signoff/sc_integrator.toml

test: $(VENV)/installed
	$(RUN) -m pytest -q
