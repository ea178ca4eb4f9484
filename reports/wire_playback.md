# Wire playback

`taprow wire playback --netlist 16x4 64x8 --workers 4 --report reports/wire_playback.md` wrote this report at commit 27112129d9, with the coefficients of build/wire/coefficients.json, 1000 segments (a 0.37875, b 0.69313).

## Bare lines

Each bare line is the extracted line as the netlist renders it, one R a unit with the unit's loaded C at its far end and no end values, stepped from an ideal source through R_D into C_L. The form is the Sakurai form of that ladder, a times the units' R C l^2 and b times the rest of its Elmore delay, which on a uniform line is R_D C l + R_D C_L + R C_L l plus half a unit's R times the line's C.

| case | simulated (ps) | form (ps) | error | share of the bound |
|---|---|---|---|---|
| bare BL of 24 units, no wire R | 1.895 | 1.895 | -0.00% | 0.00 |
| bare BL of 24 units, no driver and no load | 0.719 | 0.7166 | -0.32% | 0.00 |
| bare BL of 24 units, R_D/Rl 0.1 and C_L/Cl 0.1 | 1.003 | 0.982 | -2.11% | 0.01 |
| bare BL of 24 units, R_D/Rl 1 and C_L/Cl 1 | 4.601 | 4.507 | -2.06% | 0.05 |
| bare BL of 24 units, R_D/Rl 10 and C_L/Cl 10 | 152.5 | 152.3 | -0.12% | 0.02 |
| bare BL of 24 units, R_D/Rl 0.1 and C_L/Cl 10 | 14.79 | 14.74 | -0.34% | 0.03 |
| bare BL of 24 units, R_D/Rl 10 and C_L/Cl 0.1 | 14.79 | 14.74 | -0.34% | 0.03 |
| bare BL of 48 units, no wire R | 7.58 | 7.58 | -0.00% | 0.00 |
| bare BL of 48 units, no driver and no load | 2.819 | 2.814 | -0.17% | 0.00 |
| bare BL of 48 units, R_D/Rl 0.1 and C_L/Cl 0.1 | 3.959 | 3.875 | -2.11% | 0.04 |
| bare BL of 48 units, R_D/Rl 1 and C_L/Cl 1 | 18.36 | 17.97 | -2.11% | 0.19 |
| bare BL of 48 units, R_D/Rl 10 and C_L/Cl 10 | 610 | 609.2 | -0.12% | 0.02 |
| bare BL of 48 units, R_D/Rl 0.1 and C_L/Cl 10 | 59.11 | 58.91 | -0.34% | 0.07 |
| bare BL of 48 units, R_D/Rl 10 and C_L/Cl 0.1 | 59.11 | 58.91 | -0.34% | 0.07 |
| bare BL of 96 units, no wire R | 30.32 | 30.32 | -0.00% | 0.00 |
| bare BL of 96 units, no driver and no load | 11.16 | 11.15 | -0.09% | 0.00 |
| bare BL of 96 units, R_D/Rl 0.1 and C_L/Cl 0.1 | 15.73 | 15.4 | -2.11% | 0.17 |
| bare BL of 96 units, R_D/Rl 1 and C_L/Cl 1 | 73.36 | 71.79 | -2.14% | 0.43 |
| bare BL of 96 units, R_D/Rl 10 and C_L/Cl 10 | 2440 | 2437 | -0.13% | 0.03 |
| bare BL of 96 units, R_D/Rl 0.1 and C_L/Cl 10 | 236.3 | 235.5 | -0.35% | 0.07 |
| bare BL of 96 units, R_D/Rl 10 and C_L/Cl 0.1 | 236.3 | 235.5 | -0.35% | 0.07 |
| bare BL of 256 units, no wire R | 215.6 | 215.6 | -0.00% | 0.00 |
| bare BL of 256 units, no driver and no load | 78.85 | 78.82 | -0.03% | 0.01 |
| bare BL of 256 units, R_D/Rl 0.1 and C_L/Cl 0.1 | 111.4 | 109 | -2.10% | 0.42 |
| bare BL of 256 units, R_D/Rl 1 and C_L/Cl 1 | 521.3 | 510 | -2.16% | 0.43 |
| bare BL of 256 units, R_D/Rl 10 and C_L/Cl 10 | 1.735e+04 | 1.733e+04 | -0.13% | 0.03 |
| bare BL of 256 units, R_D/Rl 0.1 and C_L/Cl 10 | 1680 | 1674 | -0.35% | 0.07 |
| bare BL of 256 units, R_D/Rl 10 and C_L/Cl 0.1 | 1680 | 1674 | -0.35% | 0.07 |
| bare BL of 1024 units, no wire R | 3450 | 3450 | +0.00% | 0.00 |
| bare BL of 1024 units, no driver and no load | 1258 | 1258 | -0.01% | 0.00 |
| bare BL of 1024 units, R_D/Rl 0.1 and C_L/Cl 0.1 | 1778 | 1741 | -2.10% | 0.42 |
| bare BL of 1024 units, R_D/Rl 1 and C_L/Cl 1 | 8338 | 8157 | -2.17% | 0.43 |
| bare BL of 1024 units, R_D/Rl 10 and C_L/Cl 10 | 2.776e+05 | 2.772e+05 | -0.13% | 0.03 |
| bare BL of 1024 units, R_D/Rl 0.1 and C_L/Cl 10 | 2.688e+04 | 2.679e+04 | -0.35% | 0.07 |
| bare BL of 1024 units, R_D/Rl 10 and C_L/Cl 0.1 | 2.688e+04 | 2.679e+04 | -0.35% | 0.07 |
| bare WL of 6 units, no wire R | 25.97 | 25.97 | -0.00% | 0.00 |
| bare WL of 6 units, no driver and no load | 11.01 | 10.9 | -0.97% | 0.05 |
| bare WL of 6 units, R_D/Rl 0.1 and C_L/Cl 0.1 | 14.84 | 14.54 | -2.05% | 0.15 |
| bare WL of 6 units, R_D/Rl 1 and C_L/Cl 1 | 63.94 | 62.84 | -1.72% | 0.34 |
| bare WL of 6 units, R_D/Rl 10 and C_L/Cl 10 | 2091 | 2088 | -0.10% | 0.02 |
| bare WL of 6 units, R_D/Rl 0.1 and C_L/Cl 10 | 203.7 | 203.1 | -0.30% | 0.06 |
| bare WL of 6 units, R_D/Rl 10 and C_L/Cl 0.1 | 203.7 | 203.1 | -0.30% | 0.06 |
| bare WL of 12 units, no wire R | 103.9 | 103.9 | -0.00% | 0.00 |
| bare WL of 12 units, no driver and no load | 40.97 | 40.73 | -0.59% | 0.12 |
| bare WL of 12 units, R_D/Rl 0.1 and C_L/Cl 0.1 | 56.46 | 55.27 | -2.11% | 0.42 |
| bare WL of 12 units, R_D/Rl 1 and C_L/Cl 1 | 253.4 | 248.5 | -1.94% | 0.39 |
| bare WL of 12 units, R_D/Rl 10 and C_L/Cl 10 | 8360 | 8351 | -0.11% | 0.02 |
| bare WL of 12 units, R_D/Rl 0.1 and C_L/Cl 10 | 812.1 | 809.4 | -0.33% | 0.07 |
| bare WL of 12 units, R_D/Rl 10 and C_L/Cl 0.1 | 812.1 | 809.4 | -0.33% | 0.07 |
| bare WL of 256 units, no wire R | 4.728e+04 | 4.728e+04 | -0.00% | 0.00 |
| bare WL of 256 units, no driver and no load | 1.729e+04 | 1.728e+04 | -0.03% | 0.01 |
| bare WL of 256 units, R_D/Rl 0.1 and C_L/Cl 0.1 | 2.442e+04 | 2.39e+04 | -2.10% | 0.42 |
| bare WL of 256 units, R_D/Rl 1 and C_L/Cl 1 | 1.143e+05 | 1.118e+05 | -2.16% | 0.43 |
| bare WL of 256 units, R_D/Rl 10 and C_L/Cl 10 | 3.804e+06 | 3.799e+06 | -0.13% | 0.03 |
| bare WL of 256 units, R_D/Rl 0.1 and C_L/Cl 10 | 3.684e+05 | 3.671e+05 | -0.35% | 0.07 |
| bare WL of 256 units, R_D/Rl 10 and C_L/Cl 0.1 | 3.684e+05 | 3.671e+05 | -0.35% | 0.07 |
| bare WL of 1024 units, no wire R | 7.564e+05 | 7.564e+05 | -0.00% | 0.00 |
| bare WL of 1024 units, no driver and no load | 2.758e+05 | 2.758e+05 | -0.01% | 0.00 |
| bare WL of 1024 units, R_D/Rl 0.1 and C_L/Cl 0.1 | 3.899e+05 | 3.817e+05 | -2.10% | 0.42 |
| bare WL of 1024 units, R_D/Rl 1 and C_L/Cl 1 | 1.828e+06 | 1.789e+06 | -2.17% | 0.43 |
| bare WL of 1024 units, R_D/Rl 10 and C_L/Cl 10 | 6.087e+07 | 6.079e+07 | -0.13% | 0.03 |
| bare WL of 1024 units, R_D/Rl 0.1 and C_L/Cl 10 | 5.894e+06 | 5.873e+06 | -0.35% | 0.07 |
| bare WL of 1024 units, R_D/Rl 10 and C_L/Cl 0.1 | 5.894e+06 | 5.873e+06 | -0.35% | 0.07 |

## Inside the netlist at R 16, W 4

Each delay is measured inside the rendered compact transistor netlist, at a 1 ps step, on a read of the all-zero word at the far row: the wordline from its inverter's input to the far column, and the bitline of column 0 from the wordline at the read cell to the sense stage, each between VDD/2 crossings. The form is t0 plus the Sakurai form of the line as drawn, with R_D and t0 of its driver fitted on a second deck. That deck plays the netlist's own input waves into the same devices, which drive the bare extracted line, with linear loaded C, at two lengths that the netlist does not have.

| case | simulated (ps) | form (ps) | error | share of the bound |
|---|---|---|---|---|
| WL in the netlist at R 16, W 4 | 49.2 | 50.61 | +2.87% | 0.57 |
| BL in the netlist at R 16, W 4 | 226 | 227.3 | +0.58% | 0.12 |

The read is of row 15, and the bitline is column 0's.

| line | fit lengths (units) | delay through the bare lines (ps) | t0 (ps) | R_D (ohm) | form of the netlist's line (ps) |
|---|---|---|---|---|---|
| WL | 6 and 12 | 62.05 and 109 | 32.57 | 3277 | 18.04 |
| BL | 24 and 96 | 307.4 and 1036 | 69.86 | 11125 | 157.4 |

## Inside the netlist at R 64, W 8

Each delay is measured inside the rendered compact transistor netlist, at a 1 ps step, on a read of the all-zero word at the far row: the wordline from its inverter's input to the far column, and the bitline of column 0 from the wordline at the read cell to the sense stage, each between VDD/2 crossings. The form is t0 plus the Sakurai form of the line as drawn, with R_D and t0 of its driver fitted on a second deck. That deck plays the netlist's own input waves into the same devices, which drive the bare extracted line, with linear loaded C, at two lengths that the netlist does not have.

| case | simulated (ps) | form (ps) | error | share of the bound |
|---|---|---|---|---|
| WL in the netlist at R 64, W 8 | 81.33 | 81.03 | -0.36% | 0.07 |
| BL in the netlist at R 64, W 8 | 731.4 | 729.7 | -0.23% | 0.05 |

The read is of row 63, and the bitline is column 0's.

| line | fit lengths (units) | delay through the bare lines (ps) | t0 (ps) | R_D (ohm) | form of the netlist's line (ps) |
|---|---|---|---|---|---|
| WL | 6 and 12 | 67.48 and 114.4 | 37.96 | 3287 | 43.07 |
| BL | 24 and 96 | 325.6 and 1056 | 87.4 | 11152 | 642.3 |
