# Kit-cell reference medians

This report gives the median error of the kit-cell delay and slew tables against the kit's own tables of the same corner, for the seven sky130_fd_sc_hd cells at tt, ss and ff. signoff's reference check judges the median over all cells of a corner, with a limit of 25% for tables made from the kit's plain SPICE netlists and 10% for tables made from extracted netlists. The signed-off libraries are made from the plain netlists. Each cell's median is given beside the corner's so that no cell's distance is hidden in the corner figure.

## How it was made

The plain tables are the committed samples `lib/kit_cells_tt.lib`, `lib/kit_cells_ss.lib` and `lib/kit_cells_ff.lib` whose constraint and pulse-width tables are refined between grid points. The plain figures come from `signoff run signoff/kit_cells.toml` on them, with the tt sample copied to `build/lib/tt/`, which ended SIGNOFF PASS. Their delay and slew tables and pin capacitances equal those of the samples of commit 0f58e29 entry for entry, and signoff's reference check on those earlier samples gave the same three corner medians.

The extracted figures come from the steps of `make reference-extracted`. They have `signoff extract` write the seven cells' netlists, characterise them at each corner with `taprow kit-cells --netlists build/extracted`, and run the measurement configuration `signoff/measure/kit_cells_extracted.toml`. That configuration is a measurement only and is not part of CI. These steps were run with the engine of commit 9fa4ec5 and were not run again since. The changes to the engine since then bracket the constraint bisections differently, add the pulse widths and refine the constraint and pulse-width tables, none of which touches the delay and slew tables that these medians compare.

The table is the output of the following command, which reads signoff's `models/reference.CORNER.csv` of each run.

    .venv/bin/taprow medians --run plain=build/signoff/kit_cells --run extracted=build/signoff/kit_cells_extracted --markdown

## Results

| corner | netlists | all cells | buf_2 | dfxtp_1 | dlxtp_1 | inv_1 | inv_4 | nand2_1 | nor2_1 |
|---|---|---|---|---|---|---|---|---|---|
| tt | plain | 8.4% | 8.2% | 26.8% | 20.3% | 11.0% | 6.2% | 6.0% | 8.6% |
| ss | plain | 17.2% | 21.0% | 39.1% | 35.2% | 17.7% | 16.5% | 14.9% | 14.0% |
| ff | plain | 12.2% | 6.7% | 25.3% | 19.2% | 13.5% | 9.1% | 13.4% | 14.3% |
| tt | extracted | 6.7% | 7.8% | 5.0% | 6.1% | 9.8% | 3.3% | 9.0% | 9.5% |
| ss | extracted | 11.2% | 8.3% | 11.2% | 10.8% | 18.3% | 10.8% | 10.4% | 8.0% |
| ff | extracted | 19.5% | 18.5% | 17.5% | 19.2% | 24.8% | 10.3% | 21.2% | 24.9% |

The "all cells" column is the corner median that signoff judges. signoff's own figures of the plain run are kit_median_error_tt_plain_pct = 8.364, kit_median_error_ss_plain_pct = 17.169 and kit_median_error_ff_plain_pct = 12.163, which the table repeats. The corner medians count 7124, 5744 and 9112 entries at tt, ss and ff.

The extracted run ended SIGNOFF FAIL on its reference check alone. Its ss median is 11.236% and its ff median 19.479%, against the 10% limit for extracted netlists, while tt passes at 6.7%. Its liberty, logic and arcs checks passed.

## Notes

On the plain netlists every corner median is within 25%, while dfxtp_1 lies above 25% at every corner and dlxtp_1 at ss. The kit's plain netlist gives its transistors no drain and source area or perimeter, so it has no junction capacitance, and the flip-flop and latch tables are the furthest from the kit's. On the extracted netlists both lie within 11.2% at tt and ss and near 18% at ff, but the corner medians at ss and ff miss the 10% limit. The kit cells therefore stay on the plain netlists at all three corners.

Note that the median over all cells counts every table entry once, so the refined grids of the combinational cells, which hold many more entries than the flip-flop and the latch, weigh more.

signoff's arcs check, which compares every table with fresh ngspice runs on and between grid points, passed 305 of 305 items on the plain libraries at the three corners. It is that check which holds each cell's delays and slews to 5% or 2 ps, while these medians compare the method with an independent table. signoff simulates constraints and pulse widths only at one grid point, and the final check of their refinement and `tests/test_off_grid.py` hold them to the same bound between grid points.

The constraints are not part of these medians. signoff reports them apart and does not judge them, because setup and hold are defined differently by different characterisers. Their medians are 28%, 28% and 22% at tt, ss and ff on the plain netlists, and 12%, 20% and 19% on the extracted ones of commit 9fa4ec5, whose constraint tables were still 3 by 3.
