# Extraction of the tile and slice lines

`taprow wire report` wrote this report from `build/wire/extraction.json` and `build/wire/capacitance.json`. `taprow wire extract` made the first with Magic 8.3.629 at commit 7f11712e2e, and `taprow wire loaded` made the second at commit 7f11712e2e.

## Resistance

Each value is the slope of a least-squares line through the strips of 1, 2, 4, 8 and 16 units, and the end value is its intercept. The residual is the largest distance of a strip from the line, as a share of the line's own part at 16 units, 16 times the slope. R is the effective resistance from the port to the farthest device terminal, solved on the resistor network of the netlist.

| line | strips | net | pitch (um) | R a unit (ohm) | R end (ohm) | R residual | R a um (ohm) |
|---|---|---|---|---|---|---|---|
| WL | bitcell_row_K | WL | 2.19 | 703.7 | 891.4 | 1.7e-14 | 321.3 |
| WL bare | bitcell_row_bare_K | WL | 2.19 | 703.7 | 187.7 | 1.7e-14 | 321.3 |
| BL | bitcell_column3_K | BL_1 | 4.50 | 2.446 | 250.6 | 1.9e-05 | 0.5436 |
| BLB | bitcell_column3_K | BLB_1 | 4.50 | 2.446 | 250.6 | 1.9e-05 | 0.5436 |
| BL one column | bitcell_column_K | BL | 4.50 | 2.446 | 250.6 | 1.9e-05 | 0.5436 |
| BLB one column | bitcell_column_K | BLB | 4.50 | 2.446 | 250.6 | 1.9e-05 | 0.5436 |
| EN | driver_column_K | EN | 4.50 | 2.164 | 1199 | 1.4e-06 | 0.4809 |
| ENR | driver_column_K | ENR | 4.50 | 2.163 | 300.2 | 3.4e-05 | 0.4808 |
| predecode tapped | predecode_tapped_K | P | 4.50 | 2.164 | 616.4 | 1.2e-05 | 0.4809 |
| predecode passing | predecode_passing_K | P | 4.50 | 2.163 | 618.4 | 1.5e-05 | 0.4808 |

## Capacitance to ground

The C to ground is read from the netlist that Magic writes before its resistance extraction. It holds the line's capacitance to the substrate, the supplies, the lines that cross it and the cells' own nodes. It holds no coupling: every capacitor to a net named in the last column is left out, and that coupling is given in its own table below. It also leaves out every gate and junction, because Magic extracts the transistors as devices.

| line | strips | C to ground a unit (fF) | C end (fF) | C residual | C to ground a um (aF) | nets left out |
|---|---|---|---|---|---|---|
| WL | bitcell_row_K | 0.2288 | 0.5551 | 9.9e-06 | 104.5 | none |
| WL bare | bitcell_row_bare_K | 0.2288 | 0.2485 | 2.1e-05 | 104.5 | none |
| BL | bitcell_column3_K | 0.7240 | 0.0123 | 4.2e-07 | 160.9 | BLB_0, BLB_1 |
| BLB | bitcell_column3_K | 0.7226 | 0.0124 | 4.4e-07 | 160.6 | BL_1, BL_2 |
| BL one column | bitcell_column_K | 0.8815 | 0.0123 | 1.0e-06 | 195.9 | BLB |
| BLB one column | bitcell_column_K | 0.8720 | 0.0124 | 3.3e-07 | 193.8 | BL |
| EN | driver_column_K | 1.0328 | 0.0192 | 6.9e-07 | 229.5 | ENR |
| ENR | driver_column_K | 0.5553 | 0.3185 | 4.8e-05 | 123.4 | EN |
| predecode tapped | predecode_tapped_K | 0.4290 | 0.0277 | 7.3e-07 | 95.3 | P_LEFT, P_RIGHT |
| predecode passing | predecode_passing_K | 0.1473 | 0.4034 | 8.0e-06 | 32.7 | P_LEFT, P_RIGHT |

## End values

An end value stands either for a part that every unit has, which a line of any length carries once on its path, or for a part that the line has once at its end.

| line | R end is on | R end | C end is on | C end |
|---|---|---|---|---|
| WL | once a line | driver contact, its poly pad and the dummy pitch before column 0 | once a line | driver pad and the dummy pitch before column 0 |
| WL bare | once a line | driver contact and its poly pad, no dummy pitch | once a line | driver pad, no dummy pitch |
| BL | every unit | contact from the bitline into the access drain | once a line | fringe at the two ends of the strip |
| BLB | every unit | contact from the bitline into the access drain | once a line | fringe at the two ends of the strip |
| BL one column | every unit | contact from the bitline into the access drain | once a line | fringe at the two ends of the strip |
| BLB one column | every unit | contact from the bitline into the access drain | once a line | fringe at the two ends of the strip |
| EN | every unit | poly stub from the line to its row gate | once a line | fringe at the two ends of the strip |
| ENR | once a line | stub to the load gate below row 0, which only the strip has | once a line | stub to the load gate below row 0 and the ends of the strip |
| predecode tapped | every unit | tap contact and poly stub to the row gate | once a line | fringe at the two ends of the strip |
| predecode passing | once a line | stub to the load gate below row 0, which only the strip has | once a line | stub to the load gate below row 0 and the ends of the strip |

The dummy pitch is the difference between the end values of the row strips that start with it and of the same strips without it.

| part | R (ohm) | C to ground (fF) |
|---|---|---|
| dummy pitch before column 0 | 703.7 | 0.3066 |

## Couplings

Couplings are read from Magic's .ext files, because the netlist rounds each capacitor to the attofarad. Each is fitted a unit like the lines.

| coupling | nets | between | strips | C a unit (aF) | end (aF) | residual | C a um (aF) |
|---|---|---|---|---|---|---|---|
| BL-BLB | BL_1 and BLB_1 | BL to BLB of the middle column | bitcell_column3_K | 0.1939 | -1.81e-16 | 6.2e-17 | 0.0431 |
| BLB-BL left | BLB_0 and BL_1 | BLB of the left column to BL of the middle column | bitcell_column3_K | 249.5 | -0.00121 | 9.1e-07 | 55.44 |
| BLB-BL right | BLB_1 and BL_2 | BLB of the middle column to BL of the right column | bitcell_column3_K | 249.5 | -0.00121 | 9.1e-07 | 55.44 |
| BL-BLB one column | BL and BLB | BL to BLB of a column with no neighbour column | bitcell_column_K | 0.1939 | -1.81e-16 | 6.2e-17 | 0.0431 |
| EN-ENR | EN and ENR | enable to its return line | driver_column_K | 407.2 | -0.00175 | 5.6e-07 | 90.5 |
| tapped left | P_LEFT and P | tapped predecode line to its left bus neighbour | predecode_tapped_K | 407.2 | -0.00175 | 5.6e-07 | 90.5 |
| tapped right | P and P_RIGHT | tapped predecode line to its right bus neighbour | predecode_tapped_K | 420 | -1.91 | 7.6e-08 | 93.34 |
| passing left | P_LEFT and P | passing predecode line to its left bus neighbour, whose tap stub passes under it | predecode_passing_K | 417.7 | 13.5 | 1.2e-06 | 92.82 |
| passing right | P and P_RIGHT | passing predecode line to its right bus neighbour | predecode_passing_K | 404.1 | 1.64 | 4.4e-07 | 89.8 |

## Loaded capacitance

The device C of a unit is charge over swing in ngspice on one unit of the schematic, whose transistors carry the drain and source area and perimeter of the layout. The loaded C is the C to ground, each of the line's couplings once, as to a neighbour that stays put, and the device C. The netlist carries each coupling as its own capacitor instead.

| line | devices a unit | swing | C to ground (fF) | couplings (fF) | device C tt (fF) | device C ss (fF) | device C ff (fF) | loaded C tt (fF) | loaded C ss (fF) | loaded C ff (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| WL | two access gates | 0 V to VDD, BL and BLB at VDD, tile storing Q = 0 | 0.2288 | 0.0000 | 0.7571 | 0.7419 | 0.7776 | 0.9859 | 0.9707 | 1.0064 |
| WL bare | two access gates | 0 V to VDD, BL and BLB at VDD, tile storing Q = 0 | 0.2288 | 0.0000 | 0.7571 | 0.7419 | 0.7776 | 0.9859 | 0.9707 | 1.0064 |
| BL | one access drain | VDD to VDD/2, WL at 0 V, BLB at VDD, tile storing Q = 0 | 0.7240 | 0.2497 | 0.3199 | 0.3594 | 0.2821 | 1.2936 | 1.3331 | 1.2558 |
| BLB | one access drain | VDD to VDD/2, WL at 0 V, BL at VDD, tile storing Q = 0 | 0.7226 | 0.2497 | 0.3200 | 0.3594 | 0.2821 | 1.2922 | 1.3317 | 1.2544 |
| BL one column | one access drain | VDD to VDD/2, WL at 0 V, BLB at VDD, tile storing Q = 0 | 0.8815 | 0.0002 | 0.3199 | 0.3594 | 0.2821 | 1.2016 | 1.2411 | 1.1638 |
| BLB one column | one access drain | VDD to VDD/2, WL at 0 V, BL at VDD, tile storing Q = 0 | 0.8720 | 0.0002 | 0.3200 | 0.3594 | 0.2821 | 1.1921 | 1.2316 | 1.1543 |
| EN | one row gate input, nfet and pfet | 0 V to VDD, PA and PB at 0 V, unselected row | 1.0328 | 0.4072 | 1.4436 | 1.4370 | 1.4496 | 2.8836 | 2.8770 | 2.8896 |
| ENR | none | none, no device counted on the line | 0.5553 | 0.4072 | 0.0000 | 0.0000 | 0.0000 | 0.9626 | 0.9626 | 0.9626 |
| predecode tapped | one row gate input, reported apart as a tap | none, no device counted on the line | 0.4290 | 0.8273 | 0.0000 | 0.0000 | 0.0000 | 1.2563 | 1.2563 | 1.2563 |
| predecode passing | none | none, no device counted on the line | 0.1473 | 0.8218 | 0.0000 | 0.0000 | 0.0000 | 0.9691 | 0.9691 | 0.9691 |

## Predecode taps

A predecode tap feeds one row gate input, whose device C is given here apart from the line, because the number of taps a line carries depends on the array size.

| line | swing | device C tt (fF) | device C ss (fF) | device C ff (fF) |
|---|---|---|---|---|
| PA | 0 V to VDD, PB and EN at 0 V, unselected row | 1.9783 | 1.9369 | 2.0142 |
| PB | 0 V to VDD, PA and EN at 0 V, unselected row | 1.6366 | 1.6378 | 1.6295 |

The hand count below gives the taps of the most tapped line of each half under the two-half predecode, and its total loaded C at tt. A tapped row adds the tapped segment's C to ground, both its couplings and the row gate input. A passing row adds the passing segment's C to ground and both its couplings. End values are left out.

| R | half | lines | taps a line | passing rows | tap device C (fF) | loaded C a line (fF) |
|---|---|---|---|---|---|---|
| 16 | PA | 4 | 4 | 12 | 1.9783 | 24.6 |
| 16 | PB | 4 | 4 | 12 | 1.6366 | 23.2 |
| 256 | PA | 16 | 16 | 240 | 1.9783 | 284.3 |
| 256 | PB | 16 | 16 | 240 | 1.6366 | 278.9 |

## Elmore delay of a 256-row bitline

R C l^2 / 2 of BL over 256 rows at tt, with R and C the per-unit values times the row count, end values and the cell's drive left out.

| coupling counted | R (ohm) | C (fF) | Elmore delay (ps) |
|---|---|---|---|
| once | 626.2 | 331.2 | 103.7 |
| not at all | 626.2 | 267.3 | 83.7 |
