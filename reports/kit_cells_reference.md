# Kit-cell reference medians at tt

This report gives the median error of the kit-cell delay and slew tables against the kit's own tables of the same corner. signoff's reference check judges the median over all cells of a corner, with a limit of 25% for tables made from the kit's plain SPICE netlists and 10% for tables made from extracted netlists. The signed-off library is made from the plain netlists.

## How it was made

The plain figures come from `make signoff`, which rebuilds `build/lib/tt/kit_cells_tt.lib` and runs `signoff run signoff/kit_cells.toml`. The extracted figures come from `make reference-extracted`, which has `signoff extract` write the three cells' netlists, characterises them with `taprow kit-cells --netlists build/extracted`, and runs the measurement configuration `signoff/measure/kit_cells_extracted.toml`. The table is the output of `.venv/bin/python scripts/reference_medians.py build/signoff/kit_cells build/signoff/kit_cells_extracted`, which reads signoff's `models/reference.tt.csv` of each run. The runs were made at commit f254031.

## Results

| netlists | cell | entries | median error % |
|---|---|---|---|
| plain | all cells | 3260 | 8.39 |
| plain | sky130_fd_sc_hd__dfxtp_1 | 224 | 26.79 |
| plain | sky130_fd_sc_hd__inv_1 | 1296 | 10.97 |
| plain | sky130_fd_sc_hd__nand2_1 | 1740 | 6.02 |
| extracted | all cells | 2580 | 8.70 |
| extracted | sky130_fd_sc_hd__dfxtp_1 | 192 | 5.04 |
| extracted | sky130_fd_sc_hd__inv_1 | 896 | 9.85 |
| extracted | sky130_fd_sc_hd__nand2_1 | 1492 | 8.96 |

signoff's own figures for the two runs are kit_median_error_tt_plain_pct = 8.395 and kit_median_error_tt_extracted_pct = 8.704, which the table repeats.

## Notes

Note that the median over all cells counts every table entry once, so the refined grids of inv_1 and nand2_1, which hold many more entries than dfxtp_1, weigh more. On the plain netlists dfxtp_1 alone lies at 26.8%, above the plain limit. The kit's plain netlist gives its transistors no drain and source area or perimeter, so it has no junction capacitance. The extracted netlist has both, and there dfxtp_1 lies at 5.0%.

The constraints are not part of these medians. signoff reports them apart, at 24.7% on the plain netlists and 14.5% on the extracted ones, and does not judge them, because setup and hold are defined differently by different characterisers.
