Characterisation
================

taprow characterises cells with ngspice and writes their Liberty. This release
runs the engine on three sky130_fd_sc_hd cells at the tt corner, because the
kit's own tables give an independent reference before the macro exists. The
macro's blocks will be characterised by the same engine.

Normal use
----------

You write the kit-cell Liberty with ``make models``. The command characterises
sky130_fd_sc_hd__inv_1, __nand2_1 and __dfxtp_1 from the kit's SPICE netlists
with the combined models, and writes ``build/lib/tt/kit_cells_tt.lib`` and a
refinement report, ``build/reports/kit_cells_tt.json``. ``make samples``
renews the committed sample under ``lib/``, whose header comment names the
command that made it.

The engine reads the units, the delay and slew thresholds and
slew_derate_from_library from the header of the kit's Liberty of the same
corner, in place under ``$PDK_ROOT``. Nothing else is taken from that file. A
missing file or a header that does not parse stops the run.

Corners
-------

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

Only tt is characterised in this release. The ss and ff rows stand on the
pending list.

Benches
-------

Each bench is a deck template under ``spice/benches/``. The runner fills in the
template's fields, and writes one ``.control`` block in which every point is
an ``alterparam``, ``reset``, ``tran``, ``meas`` and ``echo`` sequence. One
ngspice process therefore runs many transients and loads the models once.

.. list-table::
   :header-rows: 1

   * - Bench
     - Measures
   * - arc.sp
     - delay and output slew of one combinational arc
   * - flop.sp
     - CLK to Q delay and slew, and the outcome of one setup or hold trial
   * - capacitance.sp
     - the charge that a pin's source delivers over a rising and a falling ramp

An input is a straight ramp. Its time between the slew thresholds, times
slew_derate_from_library, is the index value, so a 20% to 80% ramp takes the
index over 0.6 from rail to rail. Delay runs from the input threshold to the
output threshold, and slew between the slew thresholds, all from the kit
header. Every transient uses a 20 ps largest step with reltol 1e-5 and trtol
1.

A measure that ngspice cannot complete, a run that does not converge and a
missing result line each stop the run with an error that names the deck and
the point. No value is ever filled in.

Tables
------

Each arc starts on a grid of 5 input slews from 10 ps to 1.5 ns by 5 loads
from 0.5 fF to 160 fF, both spaced geometrically. The engine then checks
linear interpolation at the midpoint of every interval along each axis and at
the centre of every cell. Where interpolation misses the direct run by more
than 2.5% or 1 ps, whichever is larger, the midpoint joins the index. This is
half the arc bound of 5% or 2 ps. Refinement stops after three rounds, and the
report gives the misses that are left and the worst relative miss of each
table.

A delay or slew entry is the largest over every way of making that output
edge: each sensitizing state of the other inputs, and for a non-unate arc each
input edge.

Setup and hold
--------------

Setup and hold of the flip-flop's data pin are found by bisection on the time
between the 50% points of the data and clock edges, for each pair of clock
slew and data slew in a 3 by 3 table (10 ps, 122.5 ps and 1.5 ns). A trial
passes when Q ends within 10% of the rail of the expected value and CLK to Q
is no more than 10% above its value with a relaxed data edge. The bracket
from -1 ns to 1.5 ns is checked first and moved outward by its own span at
most three times. A bisection that still does not bracket stops with an
error. Bisection ends when the bracket is 0.5 ps or narrower, and the passing
end is written. All trials of one table run in one interactive ngspice
process.

Pin capacitance
---------------

Each input is ramped up and down with a 122.5 ps slew while the other inputs
hold a sensitizing state and each output drives 2 fF. The charge delivered
over each ramp and the settling after it, divided by VDD, gives
rise_capacitance and fall_capacitance. capacitance is their mean.

Limits
------

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
   * - transients of the kit-cell stage at one corner
     - 20,000
   * - points of one ngspice process
     - 400
   * - refinement rounds
     - 3
   * - bracket moves of one bisection
     - 3
   * - bisection resolution
     - 0.5 ps

Each worker runs one ngspice process with one thread in its own run folder
under ``build/runs/``. The pool has as many workers as the machine has cores,
and fewer where 160 MiB a run does not fit in free memory. A batch deck of
dfxtp_1 peaked at 81 MiB resident when measured with ``/usr/bin/time -v``.
