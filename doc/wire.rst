Wire model
==========

The macro's long lines are distributed RC wires. The wordline runs in poly
across the columns, and the bitlines, the enable and return lines and the
predecode lines run in metal 1 along the rows. ``make wire`` extracts the R
and the loaded C of one unit of each line from the drawn strips, as
doc/tile.rst describes. The wire model turns those values into the 50% delay
of a line, and the scale operation of a later release rests on it. This guide
describes the delay formulas, how taprow finds their coefficients, the study
that bounds them, and the check that plays the model back against ngspice.

Delay formulas
--------------

A line of length l has the per-unit R and C, so its totals are R l and C l.
It is driven through the driver resistance R_D from a step and loaded by C_L
at its far end. ``taprow.wire.delay`` gives two formulas for the far end's
50% delay.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Model
     - 50% delay
   * - Elmore
     - R_D C l + R_D C_L + R C_L l + R C l^2 / 2
   * - Sakurai
     - a R C l^2 + b (R_D C l + R_D C_L + R C_L l)

The coefficients a and b are never typed in. They are recomputed in ngspice
by ``taprow wire coefficients``, which ``make wire`` runs, and every other
part reads them from ``build/wire/coefficients.json``. The C of every formula
is the loaded C, which holds the wire C to ground, each coupling once and the
devices on the line.

Lines as the netlist draws them
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro netlist carries a line as one R a unit with that unit's C at its far
end, and some lines start with lumped parts, such as the wordline's driver
contact and the dummy pitch. ``Ladder`` describes a line in that form, with
its start sections and its units. Its Sakurai form is a times the units' own
R C l^2 plus b times the rest of the ladder's Elmore delay. On a uniform line
with no start sections the rest is R_D C l + R_D C_L + R C_L l plus half a
unit's R times C l, because each unit's C stands at its far end. The form
therefore stays the published one, and only the drawn line's own Elmore terms
are added to the part that b weighs.

Coefficients
------------

The coefficients come from the step response of a line of 1000 equal pi
sections. With no driver and no load the 50% time over R C gives a. With no
wire R the 50% time over R_D (C l + C_L) gives b. The same cases on 250 and
500 sections show that the values have converged. By hand, a single RC gives
b = ln 2, and the dominant pole of an open distributed line gives
a = 4/pi^2 ln(8/pi), 0.3788. The run and its figures are in the report Wire
study (``reports/wire_study.md``).

Note that ngspice takes a resistor of 0 ohm as 1e-12 ohm, and a ladder of such
resistors is too badly conditioned to solve. A line with no wire R is
therefore given a millionth of its driver's R.

Regression and the gate on the form
-----------------------------------

``taprow wire study --parts regression`` draws 200 lines with a fixed seed.
R_D, C_L, R l and C l are each log-uniform. R l and C l span the least and the
largest totals of the macro's lines (WL over 4 to 16 columns, and BL, BLB,
EN, ENR and both predecode segments over 16 to 256 rows, with their loaded C
at tt), and R_D and C_L are drawn over the same spans. The two Sakurai terms
are regressed with scikit-learn, with no intercept, each residual divided by
its delay so that the fit minimises relative error. Twenty resamplings with
replacement give the spread of a and b. The regressed values are reported
and not used.

A second set of 100 lines, drawn with another fixed seed and never used in
the fit, is the gate. With the recomputed coefficients, the form's worst
relative error over those lines must be at most 5%. ``taprow wire study
--parts held-out`` runs these lines alone and exits with 1 when the gate is
missed, and CI runs it in ``make wire-check``.

Segment study
-------------

``taprow wire study --parts segments`` replaces the line by ladders of 1 to
10 pi sections and compares their 50% delay and 20-80% slew with the
1000-section line, over R_D / (R l) and C_L / (C l) from 0.01 to 100. For
each ratio pair it gives the least N whose error and that of every larger N
stay below 1% and below 0.1%, and the report names the region in which 3 to
5 sections stop mattering. The macro netlist keeps one unit a cell. The study
gives the floor for the sections of a lumped model of the array lines.

The wire playback check
-----------------------

``taprow wire playback`` holds the Sakurai form, with the recomputed
coefficients, against ngspice. Every comparison must lie within 5% of the
simulated delay or 2 ps, whichever is larger, and the check exits with 1 and
prints "over the bound" when one does not.

.. list-table:: Comparisons of the check
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Cases
   * - Bare lines
     - BL at 24, 48, 96, 256 and 1024 units and WL at 6, 12, 256 and 1024
       units, lengths that no fitted size of the macro has. Each line is the
       extracted one as the netlist draws it, one R a unit with its loaded C,
       with no end values. At every length it runs with no driver and no
       load, where only a counts, with no wire R, where only b counts, and at
       five mixed points of R_D / (R l) and C_L / (C l): 0.1 and 0.1, 1 and
       1, 10 and 10, 0.1 and 10, and 10 and 0.1.
   * - Inside the netlist
     - For each ``--netlist`` size, the wordline and the bitline of a read of
       the all-zero word at the far row, timed inside the rendered compact
       netlist at a 1 ps step. The wordline runs from its inverter's input to
       the far column, and the bitline of column 0 from the wordline at the
       read cell to the sense stage, each between VDD/2 crossings.

A line in the netlist has a transistor driver, which the form does not
describe, so its t0 and R_D are fitted first. A second deck plays the
netlist's own waves into the same devices: the wordline inverter with its
input, or the far row's cell with its wordline and the column's precharge,
keeper and sense inverter with the precharge clock. These drive the bare
extracted line, with linear loaded C, at two lengths that the netlist does
not have, 6 and 12 columns for the wordline and 24 and 96 rows for the
bitline. Through both, t = t0 + W + b R_D C holds, where W is the bare line's
form with no driver R and C its total C, and that fixes t0 and R_D. The
netlist's line is then predicted as t0 plus the form of the line as drawn.
The bitline's ladder gives the read cell's own unit its wire C and coupling
alone, because that cell's access drain and contact are in the driver.

A C of the wrong kind shows up in this comparison, because the second deck
carries the loaded C as linear capacitors while the netlist carries the
devices and each coupling as its own capacitor. A loaded C that counted a
device twice, or left out the coupling to the next column, would make the
second deck's line heavier or lighter than the netlist's.

CI runs the bare lines and the netlist at R 16, W 4. The report Wire playback
(``reports/wire_playback.md``) gives every comparison, with the netlist at
R 16, W 4 and R 64, W 8 and the driver fits.

Planted faults
~~~~~~~~~~~~~~

Two patches under ``tests/faults`` damage the wire model on purpose, and each
is a fault entry of ``signoff/tile.toml`` whose command is the playback check
on the bare lines. The check must fail on a value, by printing "over the
bound", and not by a crash.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Patch
     - What it does
   * - sakurai_swapped.patch
     - exchanges a and b where the form is evaluated, so that a line with
       no driver and no load reads b / a times its delay, about 83% slow
   * - bitline_linear.patch
     - makes the bitline's R C l^2 term grow linearly with its length, so
       that the bare bitline reads fast at 256 and 1024 units, where that
       term carries the delay

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Command
     - What it does
   * - ``make wire``
     - extracts the strips, measures the loaded C, and recomputes the
       coefficients into ``build/wire/coefficients.json``
   * - ``make wire-check``
     - runs the held-out gate and the playback check with the netlist at
       R 16, W 4, as CI does
   * - ``make wire-study``
     - runs the regression, the held-out gate and the segment study, and the
       playback at R 16, W 4 and R 64, W 8, and renews both reports
   * - ``taprow wire coefficients``
     - recomputes a and b on 250, 500 and 1000 sections
   * - ``taprow wire study --parts P``
     - runs the parts named, held-out, regression or segments, into
       ``build/wire/study.json``, and with ``--report`` writes the report
   * - ``taprow wire playback --netlist 16x4``
     - runs the check, and with ``--report`` writes its report

Each ngspice run of a line uses the bench ``spice/benches/wire_step.sp``, into
which the line is rendered from ``spice/wire/ladder.sp``, and runs every point
of one ladder in one process. The driver decks of the netlist part are
``spice/benches/wire_wordline_driver.sp`` and ``wire_bitline_driver.sp``. To
run a deck by hand, run ``ngspice -b`` on the deck that a run leaves in its
folder under ``build/runs``, from that folder, which holds the kit's spinit
as ``.spiceinit``.
