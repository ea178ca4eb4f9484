# taprow job control

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
CORNERS := tt ss ff

.PHONY: setup models samples test roundtrip signoff reference-extracted clean

setup: $(STAMP)

$(STAMP): requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(BIN)/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $(STAMP)

models: $(STAMP)
	$(BIN)/taprow kit-cells --corner tt

samples: $(STAMP)
	for corner in $(CORNERS); do \
		$(BIN)/taprow kit-cells --corner $$corner --out lib/kit_cells_$$corner.lib --check-final-grid || exit 1; \
	done

test: $(STAMP)
	$(BIN)/python -m pytest -q -s

# parse, write and parse again every kit Liberty and every one the project wrote, read by OpenSTA and Yosys
roundtrip: $(STAMP)
	$(BIN)/taprow lib roundtrip --kit-libraries lib/*.lib $(wildcard build/lib/tt/*.lib) --readers

signoff: models
	signoff run signoff/kit_cells.toml
	$(BIN)/taprow medians --run plain=build/signoff/kit_cells

KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__nand2_1 \
	sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1

# measure the reference medians on extracted netlists too, after make signoff
reference-extracted: $(STAMP)
	signoff extract signoff/kit_cells.toml $(KIT_CELLS) --out build/signoff/extract
	for corner in $(CORNERS); do \
		$(BIN)/taprow kit-cells --corner $$corner --netlists build/extracted \
			--out build/lib/$${corner}_extracted/kit_cells_$$corner.lib \
			--report build/reports/kit_cells_$${corner}_extracted.json --runs build/runs/kit_cells_extracted || exit 1; \
	done
	signoff run signoff/measure/kit_cells_extracted.toml --out build/signoff/kit_cells_extracted
	$(BIN)/taprow medians --run plain=build/signoff/kit_cells --run extracted=build/signoff/kit_cells_extracted --markdown

clean:
	rm -rf build
