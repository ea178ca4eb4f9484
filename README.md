# taprow

taprow is the Liberty toolkit of the taprow read macro, a small SRAM-style read memory designed on sky130A. It characterises cells with ngspice on the kit's device models and writes their Liberty. Later releases parse, edit, merge, subset and scale the macro's Liberty for integrators.

This release characterises three sky130_fd_sc_hd cells (inv_1, nand2_1 and dfxtp_1) at the tt corner. Every table comes from taprow's own ngspice runs of the kit's SPICE netlists with the combined models in libs.tech/combined. Only the units, thresholds and slew derate are read from the header of the kit's own Liberty.

## Setup and use

You need a machine with the sky130A kit under `$PDK_ROOT`, ngspice and Python 3.11 or newer. Each of the two commands below creates the virtual environment in `.venv` on its first run.

| command | what it does |
|---|---|
| `make models` | characterises the kit cells at tt and writes `build/lib/tt/kit_cells_tt.lib` |
| `make test` | runs the test suite with pytest |

`make samples` renews the committed sample `lib/kit_cells_tt.lib`. `make signoff` rebuilds the models and runs the sign-off on them. `make reference-extracted` characterises the same cells on the netlists that `signoff extract` writes and measures their median error against the kit's tables, for comparison only.

For example, to characterise one cell at tt with four workers:

    .venv/bin/taprow kit-cells --corner tt --cells sky130_fd_sc_hd__inv_1 --workers 4 --out build/lib/tt/inv_1.lib

## Sign-off

The project needs the `signoff` command, which the machine provides. `signoff run signoff/kit_cells.toml` judges the kit-cell Liberty against fresh ngspice runs and against the kit's own tables. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list, `signoff/pending`, which holds everything of the plan that is not built or not met yet.

## Reports

| report | contents |
|---|---|
| `reports/kit_cells_reference.md` | median error of the kit-cell tables against the kit's own, plain and extracted |
| `reports/runner_benchmark.md` | transients a second of the batched runner against one process a point |
| `reports/second_review.md` | short studies of the cases of the second design review |

The user guide is in `doc/`: `characterisation.rst` describes the method, and `design_review.rst` the review findings and their status.

## Packages

The Python packages are pinned in `requirements.txt` to releases that PyPI serves for Python 3.11. Every package that the project needs is served, so none is replaced.

## Continuous integration

`.ci/run` installs what it uses, runs `make test`, rebuilds the kit-cell Liberty, runs the sign-off, prints the pending list and prints the time of each stage.
