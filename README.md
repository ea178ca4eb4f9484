# taprow

taprow is the Liberty toolkit of the taprow read macro, a small SRAM-style read memory designed on sky130A. It characterises cells with ngspice on the kit's device models and writes their Liberty. Later releases parse, edit, merge, subset and scale the macro's Liberty for integrators.

This release characterises seven sky130_fd_sc_hd cells (inv_1, inv_4, buf_2, nand2_1, nor2_1, dfxtp_1 and dlxtp_1) at the tt, ss and ff corners. Every table comes from taprow's own ngspice runs of the kit's SPICE netlists with the combined models in libs.tech/combined. Only the units, thresholds and slew derate are read from the header of the kit's own Liberty.

Each cell's circuit is loaded once into one ngspice process, which stays open for every table point, refinement round, setup and hold bisection and capacitance point of that cell. Each point is taken by alterparam and reset, so a cell costs one model load, which took 9.6 s in the runner benchmark of reports/runner_benchmark.md.

## Setup and use

You need a machine with the sky130A kit under `$PDK_ROOT`, ngspice and Python 3.11 or newer. Each of the two commands below creates the virtual environment in `.venv` on its first run.

| command | what it does |
|---|---|
| `make models` | characterises the kit cells at tt and writes `build/lib/tt/kit_cells_tt.lib` |
| `make test` | runs the test suite with pytest |

`make samples` renews the committed samples `lib/kit_cells_tt.lib`, `lib/kit_cells_ss.lib` and `lib/kit_cells_ff.lib`. `make signoff` rebuilds the tt models, runs the sign-off on them and on the committed ss and ff samples, and prints the reference medians. `make reference-extracted` characterises the same cells at every corner on the netlists that `signoff extract` writes and measures their median error against the kit's tables, for comparison only.

`taprow medians --run plain=build/signoff/kit_cells` reads signoff's `models/reference.CORNER.csv` of a run and prints the median error of the delay and slew tables against the kit's tables, over all cells and for each cell. Give `--run` once for each run, and add `--markdown` for the table of `reports/kit_cells_reference.md`. A cell that a run or corner leaves out is shown as n/a. The command gates nothing, because signoff judges the corner median.

For example, to characterise one cell at tt with four workers:

    .venv/bin/taprow kit-cells --corner tt --cells sky130_fd_sc_hd__inv_1 --workers 4 --out build/lib/tt/inv_1.lib

## Sign-off

The project needs the `signoff` command, which the machine provides. `signoff run signoff/kit_cells.toml` judges the kit-cell Liberty against fresh ngspice runs and against the kit's own tables. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list, `signoff/pending`, which holds everything of the plan that is not built or not met yet.

## Reports

| report | contents |
|---|---|
| `reports/kit_cells_reference.md` | median error of the kit-cell tables against the kit's own, by corner and cell, plain and extracted |
| `reports/runner_benchmark.md` | transients a second of the batched runner, one process a point and the open session, and the kit-cell stage before and after one process a circuit |
| `reports/second_review.md` | short studies of the cases of the second design review |

The user guide is in `doc/`: `characterisation.rst` describes the method, and `design_review.rst` the review findings and their status.

## Packages

The Python packages are pinned in `requirements.txt` to releases that PyPI serves for Python 3.11. Every package that the project needs is served, so none is replaced.

## Continuous integration

`.ci/run` installs what it uses, runs `make test`, rebuilds the kit-cell Liberty at tt, runs the sign-off at all three corners, prints the reference medians and the pending list, and prints the time of each stage.
