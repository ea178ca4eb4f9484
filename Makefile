# taprow job control

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
CORNERS := tt ss ff
SPACE := $(subst ,, )
COMMA := ,

.PHONY: setup models samples test roundtrip roundtrip-kit signoff reference-extracted layout wire wire-check wire-study \
	netlist tile clean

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

# the macro tests render from the extracted lines
test: $(STAMP) wire
	$(BIN)/python -m pytest -q -s

# parse, write and parse again the kit Liberty of each corner and every one the project wrote, read by OpenSTA and Yosys
roundtrip: $(STAMP)
	$(BIN)/taprow lib roundtrip --kit-corners $(subst $(SPACE),$(COMMA),$(CORNERS)) lib/*.lib \
		$(wildcard build/lib/tt/*.lib) --readers

# round-trip every sky130_fd_sc_hd Liberty that the kit ships, and report the times
roundtrip-kit: $(STAMP)
	$(BIN)/taprow lib roundtrip --kit-libraries --readers --report reports/roundtrip_kit.md

signoff: models
	signoff run signoff/kit_cells.toml
	$(BIN)/taprow medians --run plain=build/signoff/kit_cells

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# draw the bitcell tile, the driver slice and their strips into build/layout
LAYOUT_DRAWN := build/layout/.drawn

layout: $(LAYOUT_DRAWN)

$(LAYOUT_DRAWN): $(wildcard layout/*.tcl)
	mkdir -p build/layout
	$(MAGIC) layout/generate.tcl </dev/null >build/layout/generate.log 2>&1 || { tail -40 build/layout/generate.log; exit 1; }
	grep '^layout:' build/layout/generate.log
	touch $@

# extract the strips, fit per-unit R and C, measure each line's loaded C, and recompute the Sakurai coefficients
EXTRACTION_MODULES := extraction loaded predecode report tile
WIRE_SOURCES := $(EXTRACTION_MODULES:%=src/taprow/wire/%.py) $(wildcard spice/tile/*.spice)
COEFFICIENT_SOURCES := src/taprow/wire/line.py src/taprow/wire/study.py src/taprow/spice/runner.py \
	spice/wire/ladder.sp spice/benches/wire_step.sp

wire: build/wire/capacitance.json build/wire/coefficients.json

build/wire/extraction.json: $(LAYOUT_DRAWN) $(WIRE_SOURCES) $(STAMP)
	$(BIN)/taprow wire extract

build/wire/capacitance.json: build/wire/extraction.json
	$(BIN)/taprow wire loaded

build/wire/coefficients.json: $(COEFFICIENT_SOURCES) $(STAMP)
	$(BIN)/taprow wire coefficients

# gate the form on the held-out runs and play the wire model back against ngspice, as CI does
wire-check: $(STAMP) wire
	$(BIN)/taprow wire study --parts held-out
	$(BIN)/taprow wire playback --netlist 16x4

# run the whole wire study and the playback at both netlist sizes, and renew their reports
wire-study: $(STAMP) wire
	$(BIN)/taprow wire study --parts regression,segments --report reports/wire_study.md
	$(BIN)/taprow wire playback --netlist 16x4 64x8 --report reports/wire_playback.md

# render one macro size with its tap layout and stored pattern into build/netlist
ROWS ?= 16
WIDTH ?= 4

netlist: $(STAMP) wire
	$(BIN)/taprow macro netlist --rows $(ROWS) --width $(WIDTH)

# schematics that hold transistors; the other strips only instantiate the tile and the slice
DEVICE_SCHEMATICS = $(shell grep -l sky130_fd_pr__ spice/tile/*.spice)

# load every device size of the tile, the slice and the macro at each corner, and sign off the tile
tile: $(STAMP) netlist
	$(BIN)/taprow model-bins $(DEVICE_SCHEMATICS) build/netlist/taprow_r$(ROWS)_w$(WIDTH).sp
	signoff run signoff/tile.toml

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
