VENV := .venv
PYTHON := $(VENV)/bin/python
RUN := PYTHONPATH=src $(PYTHON)

.PHONY: build rings signoff test

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

# The sources under src/ come first, so that a patched copy builds from its own code.
build: $(VENV)/installed
	$(RUN) -m motcap build

rings: build
	$(RUN) -m motcap check rings build/gds/*.gds

signoff: build rings
	signoff run signoff/sc_integrator.toml

test: $(VENV)/installed
	$(RUN) -m pytest -q
