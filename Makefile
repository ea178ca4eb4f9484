# taprow job control

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: setup models samples test signoff reference-extracted clean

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

KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfxtp_1

# measure the reference median on extracted netlists too
reference-extracted: $(STAMP)
	signoff extract signoff/kit_cells.toml $(KIT_CELLS) --out build/signoff/extract
	$(BIN)/taprow kit-cells --corner tt --netlists build/extracted --out build/lib/tt_extracted/kit_cells_tt.lib \
		--report build/reports/kit_cells_tt_extracted.json --runs build/runs/kit_cells_extracted
	signoff run signoff/measure/kit_cells_extracted.toml --out build/signoff/kit_cells_extracted
	$(BIN)/python scripts/reference_medians.py build/signoff/kit_cells build/signoff/kit_cells_extracted

clean:
	rm -rf build
