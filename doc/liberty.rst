Liberty toolkit
===============

taprow reads, edits, merges, subsets and writes Liberty files, so that you
can hand integrators the macro's Liberty in the form their flow needs. The
toolkit works on any Liberty file with table-based models, and the kit's own
sky130_fd_sc_hd libraries are its largest test inputs.

Model
-----

A Liberty file is read into a semantic model, ``taprow.liberty.model``. Each
group keeps its kind, its arguments, its simple and complex attributes, its
define statements and its child groups. A group that holds a table keeps the
index vectors and values as numpy arrays. The values are shaped by the
indices in force, which are the group's own indices completed from its
template, so a 7 by 7 ``cell_rise`` is a 7 by 7 array.

Two models are the same when every group, attribute and table compares
equal. Numbers compare as floats to 1e-9 relative. The order of sibling
groups and of attributes is not compared, and neither are comments or the
quoting of a name. A quoted number such as ``"1.0"`` is text, and it differs
from the number 1.0.

The text is parsed by the liberty-parser package and written by taprow's own
writer. The writer puts a group's define statements first, then its
attributes in their order, then its table, then its child groups in their
order. A number is written with ten significant digits when these hold its
value exactly, and in full otherwise, so a round trip loses no digit. The
characterised kit-cell Liberty is written by the same writer.

Commands
--------

Every command is a ``taprow lib`` subcommand and a function of
``taprow.liberty``.

.. list-table::
   :header-rows: 1

   * - Command
     - Function
     - What it does
   * - ``parse FILE [--arcs]``
     - ``reader.read``
     - reads a file and prints its cells, timing arcs and tables
   * - ``write FILE --out OUT``
     - ``writer.write``
     - writes a file again with taprow's writer
   * - ``edit FILE --out OUT --set/--remove/--put ...``
     - ``operations.set_attribute``, ``remove``, ``put_groups``
     - sets or removes attributes and groups by path
   * - ``merge FILE... --out OUT``
     - ``operations.merge``
     - joins the cells of libraries with identical headers
   * - ``subset FILE --cells NAME... --out OUT``
     - ``operations.subset``
     - keeps the named cells with the templates and bus types they use
   * - ``lookup FILE --cell --pin --related-pin --table --at ...``
     - ``lookup.arc_table``, ``lookup.lookup_table``
     - interpolates one table at a point
   * - ``roundtrip FILE... [--kit-corners C,... | --kit-libraries] [--readers] [--report OUT]``
     - ``checks.roundtrip.round_trip``
     - parses, writes and parses again, and compares

A command that writes checks the whole library before it writes, and it
writes through a temporary file that replaces the output at the end. A
failure therefore writes nothing, and an existing output file is left as it
was. The first line of a written file is a comment that names the command
that made it.

The check before a write requires every unit of the header, requires each
table to fill the indices in force, and refuses a reference to a pin that
the cell lacks. The references are the attributes below, and a bus bit such
as ``D[2]`` counts as a reference to its bus.

.. list-table::
   :header-rows: 1

   * - Attributes
     - Must name
   * - ``function``, ``three_state``, ``x_function``, ``state_function``,
       ``when``, and ``next_state``, ``clocked_on``, ``clocked_on_also``,
       ``clear``, ``preset``, ``data_in``, ``enable`` and ``enable_also`` of
       ff, latch, ff_bank and latch_bank groups
     - pins, buses and bundles of the cell, the state variables of its ff
       and latch groups, and its statetable's internal nodes
   * - ``related_pin``, ``related_output_pin``, ``related_bus_pins``,
       ``related_inputs``, ``related_outputs``, and the inputs of a
       statetable
     - pins, buses and bundles of the cell
   * - ``related_power_pin``, ``related_ground_pin``, ``related_pg_pin``,
       ``related_bias_pin`` and ``power_down_function``
     - pg_pin groups of the cell

For example, removing pin A of sky130_fd_sc_hd__inv_1 fails with the
message below, because the function of Y still names A::

    taprow: WriterError: cell(sky130_fd_sc_hd__inv_1)/pin(Y): function '!A' names A,
    which cell sky130_fd_sc_hd__inv_1 does not have, and 1 more reference to missing pins

For example, to give an integrator the inverter and the flip-flop of the
kit-cell library with a changed pin capacitance::

    taprow lib subset lib/kit_cells_tt.lib --cells sky130_fd_sc_hd__inv_1 \
        sky130_fd_sc_hd__dfxtp_1 --out build/two_cells.lib
    taprow lib edit build/two_cells.lib --out build/two_cells.lib \
        --set 'cell(sky130_fd_sc_hd__inv_1)/pin(A)/capacitance=0.0025'

Paths
-----

A path names groups from the library down, one step for each level,
separated by slashes. A step is a group kind with its arguments in
parentheses, its attributes in brackets, or both.

.. list-table::
   :header-rows: 1

   * - Step
     - Names
   * - ``cell(sky130_fd_sc_hd__inv_1)``
     - the cell of that name
   * - ``pin(Y)``
     - the pin Y of the groups above
   * - ``timing[related_pin=A,timing_type=combinational]``
     - the timing groups with those attribute values
   * - ``timing[*]``
     - every timing group of the groups above
   * - ``cell(sky130_fd_sc_hd__*)``
     - every cell whose name matches the pattern

Arguments and attribute values may use the patterns ``*`` and ``?``. A step
that matches more than one group under any one parent must hold a pattern,
otherwise the edit fails and lists the groups it found under that parent.
This keeps a path such as ``pin(Y)/timing`` from changing every arc of a pin
by accident. The rule holds for each step on its own, so a pattern on an
earlier step does not lift it. On sky130_fd_sc_hd__dfxtp_1,
``pin(*)/timing`` fails because pin D holds a setup and a hold group, and
``pin(*)/timing[*]`` names all three timing groups of the cell.

``--set PATH=VALUE`` sets the attribute that ends the path in every group
that the rest of the path names, and it adds the attribute where it is
missing. The value is written as in a Liberty file: a number, a
``"string"``, a name, or ``(a, b)`` for a complex attribute.
``--remove PATH`` removes the attribute that ends the path, or the groups
that the path names when no such attribute exists. ``--put PATH=FILE``
reads the groups of a Liberty fragment file, such as one ``pin`` group, and
puts each under the groups that the path names. A group of the same kind and
arguments is replaced, and a new one is added at the end. The index vectors
and values of a table are changed by putting the whole table group. Edits
apply in the order given, each to the result of the one before.

Merge and subset
----------------

The header of a library is everything but its cells, templates and bus
types. Merge requires identical headers, library name included, and it fails
and names the first difference otherwise. Templates and bus types of one
name must be the same in every input. A cell in two inputs is kept once when
its content is the same, and the merge fails when it differs.

Subset keeps the named cells in their order, the header, and every template
and bus type that a kept cell or the header uses. An unknown cell name fails.
A subset of every cell therefore drops only the templates that no cell uses.

Merge and subset keep every timing arc, counted by cell, pin, related_pin,
timing_type, timing_sense and when. The tests prove the count on the kit's
full tt library. Two subsets that share no cell, one of the odd and one of
the even cells, merge back to the 1842 timing groups of its 428 cells.

Lookup
------

``lookup_table`` interpolates a table bilinearly inside its grid and
extrapolates linearly outside it from the end interval, as OpenSTA does. The
point is given by the template's variable names, such as
``input_net_transition`` and ``total_output_net_capacitance``, so the axis
order of the template does not matter. Scalar, one-index and two-index
tables are looked up, and a table of more indices fails.

The test of lookup compares the values with the ones that OpenSTA's
``report_dcalc`` prints for sky130_fd_sc_hd__inv_1 of ``lib/kit_cells_tt.lib``
at points off the grid and in the last interval of both axes. They agree to
the six digits that OpenSTA prints.

Failures
--------

The reader stops on bad input with a message that begins with the file and
the line, as ``FILE:LINE:``, and goes on with the group path and what is
wrong.

.. list-table::
   :header-rows: 1

   * - Input
     - Line named
     - Message
   * - a syntax error
     - the error
     - ``syntax error`` with the token that was found
   * - a value that is not a number in an index or a table
     - the row
     - ``'fast' is not a number``
   * - nan, inf or a number too large for a double, anywhere
     - the row or the attribute
     - ``nan is not a finite number``
   * - a table whose value count does not fill its indices
     - the first row of the wrong length, or the values attribute
     - the count against the indices
   * - a table whose rows do not follow its indices
     - the first row of the wrong length
     - the rows expected and found
   * - a table whose template is not in the library
     - the table
     - the template
   * - a simple attribute, an index or the values given twice in one group
     - the second, and the first at the end
     - ``simple attribute capacitance is given twice; the first is on line 28``
   * - a cell given twice, or a pin, bus or bundle given twice in a cell
     - the second, and the first at the end
     - ``has cell small_inv twice; the first is on line 24``
   * - a header without time_unit, voltage_unit, current_unit,
       pulling_resistance_unit, leakage_power_unit or capacitive_load_unit
     - the library group
     - the missing unit
   * - a unit that does not read
     - the unit
     - the unit and why
   * - a file that holds no library, or more than one
     - the second group
     - the groups found

A complex attribute may be given more than once, as ``voltage_map`` is, and
one name may stand in two groups. A word that reads as a number that is not
finite, such as ``nan``, is refused as an attribute value but kept as a
group argument, so a cell may be named ``inf``.

The line is found only when an error is reported. A second scan of the text
then splits it as liberty-parser does and counts the groups and attributes
down to the place of the error. A file without errors therefore pays
nothing for the lines.

An open string, an open comment, an unclosed group and text after the end
of the library are found by a scan of the braces and quotes, and the message
names the line where each opens. A group that misses only its own closing
brace leaves the braces after it balanced, so the scan finds it by
indentation, as the first group closed by a brace indented less than the
group itself. Note that in a file without indentation such an error is
reported on the line of the library group.

Note also that liberty-parser accepts a missing semicolon at the end of an
attribute, as OpenSTA does, so such a file is read.

Round trip and readers
----------------------

``taprow lib roundtrip`` parses each file, writes it to a temporary folder,
parses the written file and compares the two models. With ``--readers`` it
also reads each written file with OpenSTA and Yosys, and any warning or
error of either fails. The command runs one file on each worker that the
cores and memory allow, and ``--report`` writes a short Markdown table of
the files, their parse and total times and the commit.

``make roundtrip`` runs it on the kit's sky130_fd_sc_hd Liberty of each of
taprow's corners (tt, ss and ff), read in place, and on every Liberty that
the project has written. CI runs it as its own stage. ``make roundtrip-kit``
runs it on all eighteen sky130_fd_sc_hd files that the kit ships and renews
``reports/roundtrip_kit.md``. Note that the two CCS noise libraries of the
kit are the longest, and in an earlier run of the round trip over all
eighteen files a worker peaked at 740 MB.

The readers check, ``taprow.checks.readers``, is the project's own check of
the files that the toolkit writes. It fails when a tool is missing, exits
with an error, warns, prints no cell count, or reads no cell. It also fails
when Yosys replaces a module, because a cell given twice gives no other
sign in either tool.

Speed
-----

``reports/liberty_benchmark.md`` compares taprow's parse and write of the
kit's full tt Liberty with liberty-parser's parse alone and with OpenSTA's
``read_liberty``, measured side by side in one run. Most of taprow's parse
is liberty-parser's, and OpenSTA reads the file more than ten times faster.
