# taprow job control

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: setup models samples test signoff clean

setup: $(STAMP)

$(STAMP): requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(BIN)/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $(STAMP)

models: $(STAMP)
	$(BIN)/taprow kit-cells --corner tt

samples: $(STAMP)
	$(BIN)/taprow kit-cells --corner tt --out lib/kit_cells_tt.lib

test: $(STAMP)
	$(BIN)/python -m pytest -q -s

signoff: models
	signoff run signoff/kit_cells.toml

clean:
	rm -rf build
