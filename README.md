# taprow

taprow is the Liberty toolkit of the taprow read macro, a small SRAM-style read memory designed on sky130A. It characterises cells with ngspice on the kit's device models and writes their Liberty, and it parses, edits, merges, subsets and writes Liberty files for integrators. A later release scales the macro's Liberty to any array size.

This release renders the macro's flat netlist at any size from six block templates, and characterises seven sky130_fd_sc_hd cells (inv_1, inv_4, buf_2, nand2_1, nor2_1, dfxtp_1 and dlxtp_1) at the tt, ss and ff corners. Every table comes from taprow's own ngspice runs of the kit's SPICE netlists with the combined models in libs.tech/combined. Only the units, thresholds and slew derate are read from the header of the kit's own Liberty.

The release also carries the wire model of the array lines. It recomputes the Sakurai delay coefficients from ngspice runs of a finely segmented line, gates the form on sampled lines, and plays it back against ngspice of the bare extracted bitline and wordline and of both lines inside the macro netlist. `doc/wire.rst` describes it.

Each cell's circuit is loaded once into one ngspice process, which stays open for every table point, refinement round, setup and hold bisection and capacitance point of that cell. Each point is taken by alterparam and reset, so a cell costs one model load, which took 9.6 s in the runner benchmark of reports/runner_benchmark.md.

## Setup and use

You need a machine with the sky130A kit under `$PDK_ROOT`, ngspice, Magic and Python 3.11 or newer. Each of the two commands below creates the virtual environment in `.venv` on its first run.

| command | what it does |
|---|---|
| `make models` | characterises the kit cells at tt and writes `build/lib/tt/kit_cells_tt.lib` |
| `make test` | runs `make wire` when its results are older than their sources, then the test suite with pytest |
| `make layout` | draws the bitcell tile, the driver slice and their strips into `build/layout` |
| `make wire` | extracts the strips with Magic and writes per-unit R, C to ground, couplings and loaded C to `build/wire`, and recomputes the Sakurai coefficients on a fine line |
| `make wire-check` | gates the Sakurai form on 100 held-out runs and plays the wire model back against ngspice of the bare lines and of the netlist at R 16, W 4, as CI does |
| `make wire-study` | runs the whole wire study (regression, held-out gate and segment study) and the playback at R 16, W 4 and R 64, W 8, and renews `reports/wire_study.md` and `reports/wire_playback.md` |
| `make netlist ROWS=R WIDTH=W` | renders the macro's flat netlist of R rows and W columns, its tap layout and its stored pattern into `build/netlist` |
| `taprow macro bench BENCH --rows R --width W --corner C` | runs the read, falling-edge, stopped-clock, step or cost bench of the macro in ngspice and writes its summary under `build/runs/macro_bench`; `--form compact` runs the compact netlist |
| `taprow macro equivalence --corners tt,ss,ff` | runs the all-zero read of R 16, W 4 in the subcircuit and the compact form and compares every access time and output slew to 0.1% |
| `make tile` | renders the macro at R 16, W 4, loads every device size of the tile, the slice and the macro at each corner, and signs off the tile |

`make samples` renews the committed samples `lib/kit_cells_tt.lib`, `lib/kit_cells_ss.lib` and `lib/kit_cells_ff.lib`. `make signoff` rebuilds the tt models, runs the sign-off on them and on the committed ss and ff samples, and prints the reference medians. `make reference-extracted` characterises the same cells at every corner on the netlists that `signoff extract` writes and measures their median error against the kit's tables, for comparison only.

After `make wire`, `.venv/bin/taprow wire report` writes `reports/tile_extraction.md` from the two results in `build/wire`, and its header names the commands and commits that made them.

`taprow medians --run plain=build/signoff/kit_cells` reads signoff's `models/reference.CORNER.csv` of a run and prints the median error of the delay and slew tables against the kit's tables, over all cells and for each cell. Give `--run` once for each run, and add `--markdown` for the table of `reports/kit_cells_reference.md`. A cell that a run or corner leaves out is shown as n/a. The command gates nothing, because signoff judges the corner median.

For example, to characterise one cell at tt with four workers:

    .venv/bin/taprow kit-cells --corner tt --cells sky130_fd_sc_hd__inv_1 --workers 4 --out build/lib/tt/inv_1.lib

Besides tt, ss and ff, `--corner` takes every corner for which the kit ships a sky130_fd_sc_hd Liberty, named as the kit names it, such as `tt_100C_1v80` or `ss_n40C_1v28`. A name that the kit lacks stops the command with the list of the corners it has. `doc/characterisation.rst` lists them.

## Liberty toolkit

The `taprow lib` commands work on any Liberty file with table models. Each command that writes checks the whole library first and replaces its output only at the end, so a failure leaves an existing file as it was. `doc/liberty.rst` describes the model, the paths of `edit` and the rules of `merge` and `subset`.

| command | what it does |
|---|---|
| `taprow lib parse FILE` | reads a file and prints its cells, timing arcs and tables |
| `taprow lib write FILE --out OUT` | writes a file again with taprow's writer |
| `taprow lib edit FILE --out OUT --set PATH=VALUE --remove PATH --put PATH=FRAGMENT` | sets or removes attributes and groups by path |
| `taprow lib merge FILE... --out OUT` | joins the cells of libraries with identical headers |
| `taprow lib subset FILE --cells NAME... --out OUT` | keeps the named cells with the templates and bus types they use |
| `taprow lib lookup FILE --cell C --pin P --related-pin R --table T --at VARIABLE=NUMBER...` | interpolates one table as OpenSTA does |
| `taprow lib roundtrip FILE... --kit-corners tt,ss,ff --readers` | checks that parse, write and parse again loses nothing |

`make roundtrip` round-trips the kit's sky130_fd_sc_hd Liberty of each of taprow's corners (tt, ss and ff) and every Liberty the project has written, and reads each written file with OpenSTA and Yosys. `make roundtrip-kit` does the same for all eighteen sky130_fd_sc_hd files of the kit and renews `reports/roundtrip_kit.md`.

## Sign-off

The project needs the `signoff` command, which the machine provides. `signoff run signoff/kit_cells.toml` judges the kit-cell Liberty against fresh ngspice runs and against the kit's own tables. `signoff run signoff/tile.toml` judges drc, lvs and pex of the bitcell tile, the driver slice and their 16-unit strips, a read of the tile at every corner, and the planted faults of the layout, the compact netlist and the wire model. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list, `signoff/pending`, which holds everything of the plan that is not built or not met yet.

## Reports

| report | contents |
|---|---|
| `reports/kit_cells_reference.md` | median error of the kit-cell tables against the kit's own, by corner and cell, plain and extracted |
| `reports/liberty_benchmark.md` | taprow's parse and write of the kit's full tt Liberty beside liberty-parser and OpenSTA |
| `reports/macro_benches.md` | access times, quiet-line droop, sense trip, keeper ratio, the transient-step study and the time points and seconds of every bench transient |
| `reports/macro_cost.md` | seconds a transient and peak memory of the macro in both netlist forms at R 16, W 4, R 64, W 8, R 128, W 16 and R 256, W 16, with `reports/macro_cost.json`, the peaks that the worker pool reads |
| `reports/macro_equivalence.md` | the compact netlist against the subcircuit form at R 16, W 4 at tt, ss and ff |
| `reports/macro_load.md` | transistor count, netlist load time and peak memory of the macro at R 16, W 4, R 64, W 8 and R 256, W 16 |
| `reports/predecode_driver.md` | output resistance of the predecode line driver at tt, which ranks the rows by their predecode delay |
| `reports/runner_benchmark.md` | transients a second of the batched runner, one process a point and the open session, and the kit-cell stage before and after one process a circuit |
| `reports/second_review.md` | short studies of the cases of the second design review |
| `reports/wire_study.md` | the recomputed Sakurai coefficients, their regression with its bootstrap spread, the held-out gate on the form and the segment study, with `reports/wire_study.png` |
| `reports/wire_playback.md` | the Sakurai form against ngspice of the bare bitline and wordline and of both lines inside the netlist at R 16, W 4 and R 64, W 8 |
| `reports/tile_extraction.md` | per-unit R, C to ground, couplings and loaded C of every array line, with fit residuals, end values, the dummy pitch and the predecode hand count |

The user guide is in `doc/`: `characterisation.rst` describes the method, `liberty.rst` the Liberty toolkit, `tile.rst` the bitcell tile, the driver slice and their extraction, `wire.rst` the wire model, its study and its playback check, `macro.rst` the macro's blocks, netlist, stored pattern and functional benches, and `design_review.rst` the review findings and their status.

## Packages

The Python packages are pinned in `requirements.txt` to releases that PyPI serves for Python 3.11. Every package that the project needs is served, so none is replaced.

## Continuous integration

`.ci/run` installs what it uses, runs `make test` (which draws and extracts the strips, holds the stored pattern of the macro at R 16, W 4 in ngspice, runs the read bench there at tt, and compares the compact netlist with the subcircuit form there at tt), runs `make wire-check`, rebuilds the kit-cell Liberty at tt, runs `make roundtrip`, runs the sign-off at all three corners, prints the reference medians, runs `make tile`, and prints the pending list and the time of each stage.
