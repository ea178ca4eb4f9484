# Predecode line driver resistance

Each predecode line is driven by an inverter of a 4.0/0.15 um pfet and a 2.0/0.15 um nfet. The Elmore delays of `taprow.wire.predecode` model this driver as a resistance in series with the line, `PREDECODE_DRIVER_OHM`. This report gives the effective output resistance of the driver at tt for a rising and for a falling output, and the larger of the two is the value that the module uses.

## Method

The deck `spice/studies/predecode_driver.sp` loads the kit's models with `.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt` at `.temp 25` and a 1.8 V supply. Both devices carry the project's drawn diffusion, with ad = as = 0.29 w and pd = ps = 2 (w + 0.29). The inverter drives a lumped 250 fF capacitor to ground. Its input rises from 0 V to 1.8 V in 20 ps at 1 ns and falls back in 20 ps at 6 ns, so that each output edge settles for 5 ns, about ten times its RC, before the next.

t50 is measured from the input's 0.9 V crossing to the output's 0.9 V crossing, and the effective resistance of each edge is

    R = t50 / (ln 2 x 250 fF)

Note that the driver's own drain diffusion is charged with the load but is not counted in C, so R holds for loads near 250 fF, where the capacitor dominates.

## How it was run

The run folder holds the kit's spinit as `.spiceinit` with `set num_threads=1` and `set rndseed=1` added, as `prepare_folder` of `taprow.spice.runner` writes it. The folder was made and the deck run from the top of the repository by the following commands.

    .venv/bin/python -c "from taprow.kit import open_kit; from taprow.spice.runner import prepare_folder; prepare_folder('build/runs/predecode_driver', open_kit().spinit)"
    cd build/runs/predecode_driver && ngspice -b -o predecode_driver.log ../../../spice/studies/predecode_driver.sp

| item | value |
|---|---|
| date | Sun Dec 20 18:11:48 UTC 2026 |
| commit | 109e301, with the deck not yet committed |
| simulator | ngspice-45 |
| log | `build/runs/predecode_driver/predecode_driver.log` |

The log holds no error or warning line.

## Results

| output edge | device that drives it | t50 (ps) | R (ohm) |
|---|---|---|---|
| falling | nfet 2.0/0.15 | 252.41 | 1457 |
| rising | pfet 4.0/0.15 | 348.07 | 2009 |

The rising output is the slower edge, so `PREDECODE_DRIVER_OHM` in `src/taprow/wire/predecode.py` is 2009 ohm. Run the deck again and renew this table and the constant together if either device size or the diffusion rule changes.
