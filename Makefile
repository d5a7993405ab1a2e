# ---------------------------------------------------------------------------
# Makefile  views, tests and sign-off of NS-SAR8
# ---------------------------------------------------------------------------

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV   := .venv
PY     := $(VENV)/bin/python

.PHONY: build views test signoff pictures clean

build: $(VENV)/.done
	$(PY) -m matsar.build --out build

views: $(VENV)/.done
	$(PY) -m matsar.build --out build --views

test: build
	$(PY) -m pytest -q tests

signoff: build
	signoff run signoff/nssar.toml

pictures: build
	$(PY) -m matsar.pictures --gds build/gds --out doc/pictures

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e .
	touch $@

clean:
	rm -rf build
