VENV := .venv
PYTHON := $(VENV)/bin/python
RUN := PYTHONPATH=src $(PYTHON)

.PHONY: build signoff test

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

# The sources under src/ come first, so that a patched copy builds from its own code.
build: $(VENV)/installed
	$(RUN) -m motcap build

signoff: build
	signoff run signoff/sc_integrator.toml

test: $(VENV)/installed
	$(RUN) -m pytest -q
