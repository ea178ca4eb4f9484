Characterisation
================

taprow characterises cells with ngspice and writes their Liberty. This release
runs the engine on seven sky130_fd_sc_hd cells at the tt, ss and ff corners,
because the kit's own tables give an independent reference before the macro
exists. The macro's blocks will be characterised by the same engine.

The engine builds one circuit for each cell at each corner. A circuit is the
cell's bench with the cell placed in it, a source on every input and a load on
every output. It is loaded once into one ngspice process, and every table
point, refinement round, constraint bisection and capacitance point of that
cell runs on it. One worker characterises one cell, so a stage at one corner
starts one ngspice process for each cell.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Inputs
     - Output and function
     - Bench
   * - sky130_fd_sc_hd__inv_1
     - A
     - Y = !A
     - combinational.sp
   * - sky130_fd_sc_hd__inv_4
     - A
     - Y = !A
     - combinational.sp
   * - sky130_fd_sc_hd__buf_2
     - A
     - X = A
     - combinational.sp
   * - sky130_fd_sc_hd__nand2_1
     - A, B
     - Y = !(A&B)
     - combinational.sp
   * - sky130_fd_sc_hd__nor2_1
     - A, B
     - Y = !(A|B)
     - combinational.sp
   * - sky130_fd_sc_hd__dfxtp_1
     - CLK, D
     - Q = IQ, flip-flop clocked on CLK with next_state D
     - flop.sp
   * - sky130_fd_sc_hd__dlxtp_1
     - D, GATE
     - Q = IQ, latch enabled by GATE with data_in D
     - latch.sp

The engine finds the arcs of a gate from its function. A pin has an arc to an
output where some levels of the other inputs, its sensitizing states, make
the output follow the pin. The arcs of the flip-flop and the latch follow
from their kind, and their constraint tables are described under Setup and
hold.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - timing_type
     - timing_sense
   * - inv_1, inv_4
     - A to Y
     - combinational
     - negative_unate
   * - buf_2
     - A to X
     - combinational
     - positive_unate
   * - nand2_1, nor2_1
     - A to Y, B to Y
     - combinational
     - negative_unate
   * - dfxtp_1
     - CLK to Q
     - rising_edge
     - non_unate
   * - dlxtp_1
     - GATE to Q
     - rising_edge
     - non_unate
   * - dlxtp_1
     - D to Q, with GATE held high
     - combinational
     - positive_unate
   * - dfxtp_1
     - CLK to CLK, high and low pulse
     - min_pulse_width
     -
   * - dlxtp_1
     - GATE to GATE, high pulse
     - min_pulse_width
     -

These are the kit's own arcs of each cell, by pin, related pin, timing_type,
timing_sense and when. test_written_kit_cells_carry_the_kit_arcs holds every
committed sample to that list.

Normal use
----------

You write the kit-cell Liberty at tt with ``make models``. The command runs
``taprow kit-cells --corner tt``, which characterises the seven cells from the
kit's SPICE netlists with the combined models. It writes
``build/lib/tt/kit_cells_tt.lib`` and the stage report
``build/reports/kit_cells_tt.json``. Each cell runs in its own folder under
the corner's run folder, such as ``build/runs/kit_cells/tt/inv_1/``, which
holds the deck that ngspice loaded and the log of everything it printed. A
stage holds a lock on its corner's run folder, so a second run that names the
same folder stops at once. Give it another ``--runs`` folder.

``make samples`` renews the committed samples ``lib/kit_cells_tt.lib``,
``lib/kit_cells_ss.lib`` and ``lib/kit_cells_ff.lib``, one corner after the
other. The header comment of each sample names the command that made it.

``make signoff`` rebuilds the tt models and runs ``signoff run
signoff/kit_cells.toml``. The sign-off judges the new tt library and the
committed ss and ff samples, which it simulates again. CI does the same, so
the ss and ff samples are only as recent as the last ``make samples``, and
you must renew them whenever the engine changes. The target then prints the
reference medians.

``taprow medians --run plain=build/signoff/kit_cells`` reads signoff's
``models/reference.CORNER.csv`` of a run and prints the median error of the
delay and slew entries against the kit's tables, over all cells and for each
cell, at each corner. Constraints are left out. Give ``--run LABEL=FOLDER``
once for each run, ``--corners`` to choose corners, and ``--markdown`` for a
Markdown table. A cell that a run or corner lacks is printed as n/a. The
command judges nothing, because signoff gates the median of each corner.

``make reference-extracted`` must run after ``make signoff``. It has
``signoff extract`` write extracted netlists of the seven cells, characterises
them at every corner with ``--netlists build/extracted`` into
``build/lib/CORNER_extracted/``, runs the measurement configuration
``signoff/measure/kit_cells_extracted.toml``, and prints the medians of both
runs as Markdown. It is for comparison only. The signed-off libraries are made
from the kit's plain netlists at every corner, for the reasons given in
finding K3 of the Design review of the taprow plan.

``taprow kit-cells`` takes these options.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--corner``
     - tt, ss or ff
     - tt
   * - ``--cells``
     - cells to characterise
     - the seven cells
   * - ``--workers``
     - worker processes
     - by cores and free memory
   * - ``--out``
     - Liberty file to write
     - ``build/lib/CORNER/kit_cells_CORNER.lib``
   * - ``--report``
     - stage report to write
     - ``build/reports/kit_cells_CORNER.json``
   * - ``--runs``
     - folder of the run folders, one folder a corner inside it
     - ``build/runs/kit_cells``
   * - ``--check-final-grid``
     - check the delay tables' interpolation once more on the grid that the
       last refinement round makes, for the report only
     - off
   * - ``--netlists``
     - folder of ``CELL.spice`` netlists
     - the kit's SPICE library

The engine reads the units, the delay and slew thresholds and
slew_derate_from_library from the header of the kit's Liberty of the same
corner, in place under ``$PDK_ROOT``. Nothing else is taken from that file. A
missing file or a header that does not parse stops the run.

Corners
-------

CI and the committed samples use three corners, which ``--corner`` names
with one word.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Kit header
   * - tt
     - tt
     - 1.80 V
     - 25 C
     - sky130_fd_sc_hd__tt_025C_1v80
   * - ss
     - ss
     - 1.60 V
     - 100 C
     - sky130_fd_sc_hd__ss_100C_1v60
   * - ff
     - ff
     - 1.95 V
     - -40 C
     - sky130_fd_sc_hd__ff_n40C_1v95

``--corner`` also accepts every corner for which the kit ships a
sky130_fd_sc_hd Liberty, named as the kit names it. The name gives the
process, the temperature (``n`` for minus) and VDD, so ``ss_n40C_1v28`` is ss
at -40 C and 1.28 V, and the header is read from
``sky130_fd_sc_hd__ss_n40C_1v28.lib``. The sky130A kit on this machine ships
sixteen such corners.

.. list-table::
   :header-rows: 1

   * - Process
     - Corners
   * - tt
     - tt_025C_1v80, tt_100C_1v80
   * - ss
     - ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40,
       ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v76
   * - ff
     - ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76,
       ff_n40C_1v95

The kit's ``_ccsnoise`` files repeat a corner of this list with noise data,
so they name no corner of their own. A name that the kit lacks stops the run
with the list of the corners it has. Each corner has its own run folder and
its own default output, such as ``build/lib/ss_n40C_1v28/``. The library's
operating conditions are named like the kit's, so tt and tt_025C_1v80 write
the same figures under two file names.

One process a circuit
---------------------

The engine fills in the fields of a bench template once for each cell and
corner. They give the model library and its process section, the cell's
netlist and instance line, the temperature, VDD, the transient steps, the
``.param`` line, the input sources and the output loads. The result is the
circuit. A ``Session`` writes it as the deck of the cell's run folder and
starts ngspice in pipe mode (``ngspice -p``) on it. The process stays open
until the cell is done.

Each point is sent to the open process as ``alterparam`` lines, a ``reset``,
the point's measurement block with its fields filled in and its measures
numbered, an ``echo`` of the results, and ``destroy all``. Every numeric
``.param`` of the circuit is set afresh on every point. A value that a point
leaves out goes back to the value that the circuit declares, so no point
inherits a value from the one before it. A value that ngspice already holds
gets no ``alterparam`` line. A ``.param`` given by an expression is derived
by ngspice and never set. A point that names a value the circuit does not
declare stops with an error.

A second netlist is never loaded into an open process, and ``Session``
refuses one. ngspice 45 loads each further netlist of a session slower than
the last and keeps the earlier circuits in memory. The reasons are set out in
the taprow architecture, section Runner, and in finding V1 of the Design
review of the taprow plan.

A measure that fails raises an error that names the deck and the point. It
does not disturb the next point, because that point starts from a reset with
every value set again. The kit-cell stage nevertheless stops at the first
error of any cell and writes no Liberty, and no value is ever filled in.

The stage has one transient cap, which its workers share. Each transient is
counted against it before it runs, and the transient that would pass the cap
stops the stage with an error.

The pool starts its workers by spawn. It has as many workers as the machine
has cores, fewer where 160 MiB a worker does not fit in free memory, and
never more than there are cells. ``--workers`` sets the count instead, up to
the number of cells. Each worker runs one cell at a time. Cells start in the
order of their times in a seven-cell run at tt on 2 cores, longest first, so
that the short ones fill in behind the flip-flop and the latch. Every ngspice process
reads the kit's spinit with one thread and a fixed random seed added.

A stage whose circuits differ widely in size, such as the macro's sizes,
gives ``Pool.map`` the peak memory of each job's circuit with ``peaks``. A
job then starts only while the peaks of every open job, its own included,
fit in the memory that the pool may use, which is the memory available when
the map starts unless ``memory`` gives another figure. The first waiting job
in order that fits starts next, and a job whose peak alone does not fit
stops the map before any job starts. ``taprow.macro.cost.peak_bytes`` gives
the peak of a macro circuit from ``reports/macro_cost.json``, the measured
peaks of the cost run. Between two measured sizes it takes the straight line
in transistor count, below the smallest the smallest size's peak, and above
the largest the largest size's peak a transistor.

The batch runner, ``run_batch``, is still part of ``taprow.spice``. It writes
all points of a circuit into one ``.control`` block and runs ngspice in
batch mode. The stage does not use it. The tests and the runner benchmark
use it to compare the session with it, and ``reports/runner_benchmark.md``
gives the figures.

Benches
-------

Each bench is a deck template under ``spice/benches/``. The part before
``.control`` is the circuit. The ``.control`` part is divided into
measurement blocks, each starting at a line ``* block NAME`` and running to
the next such line. Every point names the block it runs. Each block of the
benches holds one ``tran`` and its ``meas`` lines. A block that measures
nothing, or a name that stands twice, stops the bench from loading.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cells
     - Measurement blocks
   * - combinational.sp
     - inv_1, inv_4, buf_2, nand2_1, nor2_1
     - arc, capacitance
   * - flop.sp
     - dfxtp_1
     - clock_to_q, capacitance (clock_to_q also serves the pulse widths)
   * - latch.sp
     - dlxtp_1
     - gate_to_q, d_to_q, setup, hold, capacitance (gate_to_q also serves
       the pulse width)

.. list-table::
   :header-rows: 1

   * - Block
     - Measures
   * - arc, d_to_q
     - delay from the input's first threshold crossing to the output's, the
       slew of the output's first edge, and the output at the end
   * - clock_to_q, gate_to_q
     - Q at the start of the measured clock or GATE edge and at the end, the
       delay from that edge's threshold crossing to Q's last one, and the
       slew of Q's last edge
   * - setup
     - Q at the start of the data edge and at the end, and the delay from
       D's threshold crossing to Q's last one
   * - hold
     - Q at the closing GATE edge and at the end, and its largest and
       smallest value between them
   * - capacitance
     - the charge through the pin's source over the rising ramp and the
       settling after it, and over the falling ramp and the settling after it

Every input P has its own piecewise-linear source ``Vin_P`` on node ``in_P``,
with p the pin's name in lower case. It starts at level ``p_v0`` and has
four edges. Edge n starts at ``p_tn``, ramps for ``p_rn`` and ends at level
``p_vn``. All of these are ``.param`` values, so each point sets the wave of
every input. An edge n that a point does not use starts at n microseconds,
far past every stop time, with a 1 ps ramp, and keeps the level before it.
Every output O drives its own capacitor
``Cload_O`` to ground, whose value is the ``.param`` ``load_o``, again in
lower case. The circuit declares every input at 0 V with unused edges and
every load at 1 fF, and a point that leaves an input or load out gets these
values.

Thresholds and ramps
--------------------

An input edge is a straight ramp. Its time between the slew thresholds is the
index value times slew_derate_from_library, so with the kit's 20% and 80%
thresholds and a derate of 1 the ramp takes the index over 0.6 from rail to
rail. Delay runs from the input threshold to the output threshold, and slew
between the slew thresholds, all from the kit header. Every transient uses a
1 ps print step and a 20 ps largest step, with reltol 1e-5 and trtol 1.

Tables
------

Each arc starts on a grid of 5 input slews from 10 ps to 1.5 ns by 5 loads
from 0.5 fF to 160 fF, both spaced geometrically. The four tables of an arc
(cell_rise, rise_transition, cell_fall and fall_transition) share one index.
The check points are the midpoint of every interval along each axis and the
centre of every cell, and the engine runs each of them directly. Where linear
interpolation misses the direct run by more than 2.5% or 1 ps, whichever is
larger, the midpoint of that interval joins the index. This is half the arc
bound of 5% or 2 ps. Refinement stops when no check point misses, or once
the grid of the third round is measured. That last grid is checked again only
with ``--check-final-grid``, which ``make samples`` uses, because the check
changes no table and only reports the misses left. The report gives, for each
arc, whether its final grid was checked, and the misses and the worst
relative miss of each table at the last check.

A delay or slew entry is the largest over every way of making that output
edge, that is each sensitizing state of the other inputs with the input edge
that makes the edge under it. The flip-flop's and the latch's arcs have one
way for each edge of Q, so each of their entries comes from one run.

Flip-flop and latch arcs
------------------------

CLK to Q of dfxtp_1 and GATE to Q of dlxtp_1 are measured on the same
sequence. The clock or GATE makes a first pulse that loads D's first level
into Q, D moves to its new level while the clock or GATE is low, and the
measured rising edge then clocks the flip-flop or opens the latch. The fast
ramp below is the rising ramp of the smallest slew index value.

.. list-table::
   :header-rows: 1

   * - Time
     - CLK or GATE
     - D
   * - 0
     - low
     - the level opposite to Q's target
   * - 0.2 ns
     - rises on the fast ramp
     -
   * - 1.0 ns
     - falls on the fast ramp
     -
   * - 1.2 ns
     -
     - moves to Q's target on the fast ramp
   * - 3 ns plus three time constants of Q at the load
     - rises on the index slew, the measured edge
     -

Q must lie within 10% of the rail of its old level at the measured edge and
of its target at the end. A point where it does not stops with an error. The
delay runs from the clock's or GATE's input threshold on the measured edge to
Q's last crossing of the output threshold.

D to Q of the latch is measured like a gate arc, with GATE held high and D
making one edge.

Setup and hold
--------------

Setup and hold of D are found by bisection at pairs of clock slew and data
slew, with Q driving 2 fF. The clock slew is that of CLK for the flip-flop
and of GATE's closing edge for the latch. Each table starts on the 5 slews of
the delay tables, 10 ps to 1.5 ns spaced geometrically, on both axes, and
gains points where it needs them, as Refinement of constraint tables
describes.

.. list-table::
   :header-rows: 1

   * - Cell
     - timing_type
     - Related edge
     - Tables
   * - dfxtp_1
     - setup_rising, hold_rising
     - CLK rising
     - rise_constraint, fall_constraint
   * - dlxtp_1
     - setup_falling, hold_falling
     - GATE falling
     - rise_constraint, fall_constraint

The search variable is the time between the input threshold crossings of
the data edge and the clock edge. For setup it is the time by which the data
edge comes before the clock edge, and for hold the time by which it comes
after. D takes three levels in turn, v0 from the start, v1 from 1.2 ns and
v2 after the constrained data edge.

.. list-table::
   :header-rows: 1

   * - Table
     - v0
     - v1
     - v2
     - Q must show
   * - setup, rise_constraint (both cells)
     - 0
     - 0
     - VDD
     - VDD
   * - setup, fall_constraint (both cells)
     - VDD
     - VDD
     - 0
     - 0
   * - hold_rising, rise_constraint
     - VDD
     - 0
     - VDD
     - 0
   * - hold_rising, fall_constraint
     - 0
     - VDD
     - 0
     - VDD
   * - hold_falling, rise_constraint
     - 0
     - 0
     - VDD
     - 0
   * - hold_falling, fall_constraint
     - VDD
     - VDD
     - 0
     - VDD

The flip-flop's trials use the sequence of its CLK to Q arc, with D at v0
and v1 in place of the two levels there, the constrained data edge added, and
the measured edge at the time given below. Q holds v0 before the measured
CLK edge and must move to the level in the last column. The latch's GATE
rises at 0.2 ns and stays high until the closing edge. The open latch passes
v0 and v1 to Q at once, so Q already shows the old level, and the data edge
must reach Q before GATE closes (setup) or must not reach it after (hold).

A trial passes by these rules. Q's final value is read 10 ps before the stop
time.

* Setup, for the flip-flop and the latch. Q ends within 10% of the rail of
  the new level, and the delay is no more than 10% above its value in the
  relaxed trial. The delay is CLK to Q for the flip-flop and D to Q for the
  latch.
* Hold of the flip-flop. The same rule, with the held level in place of the
  new one.
* Hold of the latch. Q stays within 10% of the rail of the held level from
  the closing edge to the end, so its largest and smallest value over that
  span and its final value all lie within that band.

A trial that fails to reach the level may have no delay, and that is part of
its outcome. A trial whose Q ends at the required level but never crosses
the output threshold stops with an error.

Each point of a constraint table starts with a relaxed trial, with the data
edge 2 ns before the clock edge for setup or 2 ns after it for hold. Q must
start within 10% of the rail of its expected level and the relaxed trial must
pass, or the point stops with an error. Its delay is the reference of the
pushout rule.

The first point of a table is bisected from the bracket -1 ns to 1.5 ns.
Every later point of the starting grid, taken by clock slew and then by data
slew, is bisected from a bracket of 120 ps around the value that its
neighbours predict. That is the left neighbour or the upper neighbour on the
table's edge, and inside the table the left and upper values less the
upper-left one. A point between grid points is bisected from a bracket of
16 ps around the value that the points found already give it, on the
straight line between the nearest ones on either side at the same clock
slew, else at the same data slew, else from the nearest one alone. A bracket
is checked at both ends first and moved outward by its own span at most
three times. Where the bracket around the prediction cannot be moved onto
the edge, the point is bisected again from -1 ns to 1.5 ns, and a bisection
that still does not bracket stops with an error. Bisection ends when the
bracket is 0.5 ps or narrower, and the passing end is written.

The bench's window opens two fast ramps after D's move to v1 starts, and a
trial's data edge starts no earlier than 20 ps after that. The measured clock
or GATE edge of a trial starts at 3 ns, or later where the trial's data edge
would otherwise start too early. Each trial therefore simulates no longer
than it needs, and a bracket may move as far as the bisection allows.

Pulse widths
------------

The minimum pulse width of CLK of dfxtp_1 (high and low) and of GATE of
dlxtp_1 (high) is found by bisection over the clock slew, with Q driving
2 fF. Each table starts on the 5 slews of the constraint tables and is
refined like them, along its one axis. A pulse's width runs
from the leading edge's input threshold crossing to the trailing edge's. Both
edges have the slope of the slew's full ramp. A pulse shorter than its two
ramps is a triangle that turns back before the rail, as a narrow pulse of a
slow clock does, and it keeps a flat top of 0.01 ps so that the source's
time points always increase.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Pulse
     - Table
   * - dfxtp_1
     - CLK
     - high
     - rise_constraint
   * - dfxtp_1
     - CLK
     - low
     - fall_constraint
   * - dlxtp_1
     - GATE
     - high
     - rise_constraint

Each table has a template of its own, such as ``pulse_dfxtp_1_rise_constraint``,
indexed by related_pin_transition.

A trial presents the data before the pulse and judges what the pulse
captured. Q holds the old level, loaded as for the CLK to Q arc. D moves to
the new level at 1.2 ns and the pulse starts at 3 ns. A high pulse follows
the first pulse that loaded Q. A flip-flop's low pulse falls from the high
clock that loaded Q, so the master must take D within the pulse and the
closing rising edge moves Q. D returns to the old level 1 ns after the pulse
ends, and the trial stops 2 ns after that.

A pulse works when Q ends within 10% of the rail of the new level and its
last crossing of the output threshold comes no more than 10% later, from
the clock edge that moves it, than after a relaxed pulse. The relaxed pulse
is 2 ns plus the full ramp wide. Q must start within 10% of the rail of the
old level and the relaxed pulse must work, or the table stops with an error.
Because D has returned, a Q that does not hold what it captured ends at the
old level and fails.

Each point is bisected for a captured 1 and a captured 0, and the table
holds the wider of the two. The first slew is bisected from 2 ps to the
relaxed width, and each later slew of the starting grid from a bracket of
120 ps around the width before it. A slew between grid points is bisected
from a bracket of 16 ps around the straight line between its neighbours.
The rules of Setup and hold for moving and falling back to the full bracket
apply. A trial narrower than 2 ps fails without a transient,
because a bracket moved around a guess may reach below zero, where no pulse
can be drawn. Note that a cell may capture a narrower pulse. On a slow clock
the triangle stays near the threshold for a long time, and in the run that
wrote the committed ff sample, dfxtp_1 and dlxtp_1 capture a high pulse of
1.5 ns slew that is only just above 2 ps wide. Such a point is stated as 2
ps plus at most the resolution, which errs on the safe side.

Refinement of constraint tables
-------------------------------

Setup, hold and pulse-width tables are refined by the rule of the delay
tables under Tables, with the bisected value of a point in place of its
delay. The check points are the midpoint of every interval along each axis
and the centre of every cell, and each of them is bisected directly. Where
linear interpolation misses the bisected value by more than 2.5% or 1 ps,
whichever is larger, the midpoint of that interval joins the index. At most
three rounds are made.

Three things differ from the delay tables.

* A miss at a cell's centre splits nothing where a miss at the midpoint of
  one of that cell's edges already splits an axis. Setup and hold bend
  mostly along one slew at a time, and a centre that split both axes would
  add a whole row or column of points that the table does not need.
* A pulse-width table is checked at a quarter, a half and three quarters of
  each interval, and a miss at any of them splits the interval at its
  midpoint. On a slow clock the width can fall steeply, and such a curve may
  cross the straight line between two grid points at their midpoint.
* The grid that the last round makes is always checked again, because that
  check decides whether the table is written. ``--check-final-grid`` does
  not change this.

A table whose final check finds a point where interpolation misses the
bisected value by more than 5% or 2 ps, whichever is larger, is left out of
the Liberty. The stage prints a line that names the table and its worst
such point, and the report marks the table as not written and lists each
such point. A timing group that has no table left is left out with it.

Each constraint table has a template of its own, such as
``constraint_dfxtp_1_setup_rising_rise_constraint``, indexed by
related_pin_transition, the clock slew, and constrained_pin_transition, the
data slew.

The committed samples were written by the command that the first line of
each names, with ``--check-final-grid``, tt with 2 workers on 2 cores and ss
and ff with 3 workers on 3 cores each, all three at once. Their final grids have these sizes, clock slews
by data slews.

.. list-table::
   :header-rows: 1

   * - Cell
     - Table
     - tt
     - ss
     - ff
   * - dfxtp_1
     - setup_rising, rise_constraint
     - 11 by 10
     - 12 by 9
     - 12 by 12
   * - dfxtp_1
     - setup_rising, fall_constraint
     - 13 by 8
     - 13 by 9
     - 12 by 9, left out
   * - dfxtp_1
     - hold_rising, rise_constraint
     - 10 by 11
     - 11 by 10
     - 12 by 12
   * - dfxtp_1
     - hold_rising, fall_constraint
     - 12 by 10
     - 11 by 9
     - 10 by 7
   * - dfxtp_1
     - min_pulse_width, rise_constraint
     - 9
     - 6
     - 11
   * - dfxtp_1
     - min_pulse_width, fall_constraint
     - 7
     - 6
     - 6
   * - dlxtp_1
     - setup_falling, rise_constraint
     - 8 by 9
     - 7 by 6
     - 10 by 9
   * - dlxtp_1
     - setup_falling, fall_constraint
     - 12 by 12
     - 15 by 12
     - 12 by 11
   * - dlxtp_1
     - hold_falling, rise_constraint
     - 8 by 11
     - 7 by 9
     - 8 by 10
   * - dlxtp_1
     - hold_falling, fall_constraint
     - 11 by 11
     - 14 by 13
     - 12 by 10
   * - dlxtp_1
     - min_pulse_width, rise_constraint
     - 7
     - 7
     - 10

dfxtp_1's setup_rising fall_constraint at ff is left out of
``lib/kit_cells_ff.lib``. At CLK slews of 1.30 ns and more its setup jumps by
over 100 ps between neighbouring slews, and its final grid still misses the
bisected value by 37.0 ps (17.3%) at a CLK slew of 1.433 ns and a D slew of
276 ps. At a CLK slew of 1.5 ns and a D slew of 10 ps, Q's delay after D's
fall stays between 1.10 and 1.13 times the relaxed delay for skews from
110 ps to 220 ps, so the 10% pushout rule decides the setup on a plateau. The
table stands on the pending list.

In the same run the stage took these transients and wall seconds. Most of
the transients are the bisections of dfxtp_1 and dlxtp_1. These two cells
run longest, and dfxtp_1 sets the stage's wall time.

.. list-table::
   :header-rows: 1

   * - Corner
     - dfxtp_1
     - dlxtp_1
     - all seven cells
     - stage wall time
   * - tt, 2 cores
     - 14,833 in 1910 s
     - 13,864 in 1233 s
     - 41,432
     - 1911 s
   * - ss, 3 cores
     - 14,347 in 1705 s
     - 15,534 in 1373 s
     - 39,592
     - 1706 s
   * - ff, 3 cores
     - 15,612 in 2053 s
     - 13,806 in 1258 s
     - 45,749
     - 2054 s

Pin capacitance
---------------

Each input rises at 0.2 ns, settles for 2 ns, falls, and settles for 2 ns
again, while each output drives 2 fF. Both ramps are the longer of the rise
and fall ramps of a 122.5 ps index slew. The charge that the pin's source
delivers over each ramp and the settling after it, divided by VDD, gives
rise_capacitance and fall_capacitance. A charge of the wrong sign stops the
run. capacitance is the mean of the two. The points run on the cell's own
circuit, in its capacitance block.

The other inputs hold the first sensitizing state of the pin's arc, counted
from all other inputs low. A pin with no such arc has every other input low.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Other inputs
   * - inv_1, inv_4, buf_2
     - A
     - none
   * - nand2_1
     - A, B
     - the other input high
   * - nor2_1
     - A, B
     - the other input low
   * - dfxtp_1
     - CLK, D
     - the other input low
   * - dlxtp_1
     - D
     - GATE high
   * - dlxtp_1
     - GATE
     - D low

Settling windows
----------------

A table point runs on for 2 ns plus three time constants of the output at the
point's load after its measured edge ends. The time constant comes from the
output's drive resistance at the corner. Before the points of an arc, each of
its candidates runs once at the smallest slew and the largest load. Its
output's time between the slew thresholds, taken as one exponential (ln 4
time constants between 20% and 80%), gives its time constant, and that over
the load gives the resistance. The arc takes the largest resistance of its
candidates.

That first run sizes its own window by 40 kohm times the load, three time
constants as above. A run whose delay or slew measure fails, or whose output
does not end within 10% of its rail, is run again with the resistance
doubled, at most three times. A candidate that has not settled after four
runs stops the stage with its deck and point named. The table points are not
run again. A window that is still too short fails its measure or its level
check, so it stops the run rather than giving a figure.

The measured edge of a flip-flop or latch point starts at 3 ns plus three
time constants of Q at the load, so that Q settles from the first pulse for
longer at a larger load.

The fixed window that this rule replaced, 40 kohm times the load, was sized
for nor2_1 at ss. At ss_n40C_1v28, nor2_1's rising output drives about
113 kohm, and test_slow_point_passes_where_the_old_window_failed shows the
old window ending with the output at 0.28 V of 1.28 V at 0.16 pF while the
measured window settles it.

Constraint and pulse-width trials, with their 2 fF load, run on for 2 ns
after the clock edge or D's return ends. A hold trial whose data edge comes
after the clock edge runs on for its skew more. Capacitance points settle for
2 ns after each ramp.

Progress and report
-------------------

The stage prints a line when it starts, with its cells, workers and cap. Each
cell then prints lines that begin with its short name, such as ``inv_1:``.
They give the drive of each arc with its first runs, the points of each arc,
each refinement round with its misses and grid, each constraint and
pulse-width table when it is bisected, and a last line with the cell's
transients, ngspice processes and seconds. The stage ends with a line
that gives the Liberty written, the transients, the ngspice processes, the
wall time and the CPU time.

``build/reports/kit_cells_CORNER.json`` holds these entries.

.. list-table::
   :header-rows: 1

   * - Entry
     - Content
   * - corner
     - the corner
   * - cells
     - for each cell and arc, the index sizes, the refinement rounds,
       whether the final grid was checked, and the misses and the worst
       relative miss of each table at the last check. For each constraint
       and min_pulse_width table, the same figures with its indices, its
       values in library units, the points past 5% or 2 ps at its final
       check, and whether it was written
   * - transients, cap
     - the transients of the stage and its cap
   * - workers
     - the worker count
   * - processes
     - the ngspice processes started, over all cells
   * - cell_transients, cell_seconds
     - the transients and wall seconds of each cell
   * - seconds
     - the wall seconds of the stage
   * - cpu_seconds
     - the user and system seconds of the stage, its workers and their
       ngspice processes
   * - liberty
     - the Liberty file written

The stage's measured times are given in ``reports/runner_benchmark.md``, and
the median error of each cell against the kit's tables in
``reports/kit_cells_reference.md``.

Limits
------

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
   * - transients of the kit-cell stage at one corner, over all workers
     - 60,000
   * - ngspice processes a cell
     - 1
   * - ngspice threads a process
     - 1
   * - memory set aside for each worker
     - 160 MiB
   * - refinement rounds
     - 3
   * - bracket moves of one bisection
     - 3
   * - runs again of an arc's first run at the largest load, each with the
       resistance doubled
     - 3
   * - bisection resolution
     - 0.5 ps
