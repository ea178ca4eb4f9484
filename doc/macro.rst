Read macro netlist
==================

taprow renders the read macro as one flat SPICE netlist a size, from six
block templates in ``spice/blocks`` and the extracted lines of the tile and
slice. Beside the netlist it writes the predecode tap layout and the stored
pattern. This guide describes the design and its blocks, how the lines are
wired, how you render a netlist and check that it holds its data, and how
you run the functional benches that read it.

The design
----------

The macro is a single-port synchronous read memory of R words by W bits,
with R from 16 to 256 and W from 4 to 16. The address has n = ceil(log2 R)
bits, and the decoder has exactly R row gates, so an address of R or more
selects no row. There is no column multiplexer, so every column is read on
every access. This release has no write path, and the data that the cells
hold is set by the stored-pattern table.

.. table:: Ports of the macro

   +--------------+-----------+-----------------------------------------------------------+
   | Port         | Direction | Description                                               |
   +==============+===========+===========================================================+
   | CLK          | input     | clock, whose rising edge starts a read                    |
   +--------------+-----------+-----------------------------------------------------------+
   | A0..A{n-1}   | input     | address, held by the address latches from the rising edge |
   +--------------+-----------+-----------------------------------------------------------+
   | D0..D{W-1}   | input     | write data, taken on the rising edge, with no path to Q   |
   |              |           | yet                                                       |
   +--------------+-----------+-----------------------------------------------------------+
   | Q0..Q{W-1}   | output    | read data of column c on Qc, held until the next read     |
   +--------------+-----------+-----------------------------------------------------------+
   | VPWR, VGND   | supply    | supply and ground                                         |
   +--------------+-----------+-----------------------------------------------------------+
   | VPB, VNB     | supply    | n-well and substrate of the periphery                     |
   +--------------+-----------+-----------------------------------------------------------+

Note that the netlist names the bits of a bus A0, A1 and so on, and D and Q
in the same way.

The read cycle
--------------

While CLK is low and the returned enable ENR is low, the address latches are
open, and the predecoders and row gates settle on the new address. During
the same phase the precharge holds every BL and BLB at VDD and the output
latch holds Q.

The rising edge closes the address latches and the data flip-flops take D.
The enable EN rises along its line and fires the wordline of the one row
whose two predecode lines are high. A row that was selected in the previous
cycle is never enabled, because the decode is complete before the edge. The
cell pulls one of BL and BLB down, and the skewed sense inverter on that line
rises. It sets the output latch when BLB falls, for a stored 1, and resets
it when BL falls, for a stored 0. Q therefore moves once, and it holds
through the next precharge, because both sense outputs are low while the
lines are precharged.

At the falling edge EN falls along its line, and each wordline falls as EN
reaches its row. The falling enable comes back from the far end of the line
as ENR, and only then do the address latches open again. A new address thus
reaches the row gates only once every row sees the enable low, and the setup
time on A includes this return as well as the decode.

The blocks
----------

Each template holds one subcircuit, which ``taprow.macro.netlist`` renders
with Jinja2 from the fields named below and ``sizes``, the SIZES table of
``src/taprow/macro/netlist.py``. A field that a template reads and is not
given fails, and so does one that it does not read. The macro subcircuit
instantiates the blocks as Xinput, Xdriver, Xcolumn0 to Xcolumn{W-1},
Xprecharge, Xsense and Xlatch. Every block except bitcell_column also has
the ports VPWR, VGND, VPB and VNB. In the port tables i is an address bit, r
a row and c a column.

input_register
~~~~~~~~~~~~~~

Its fields are address_bits and width. It holds the local clock buffer, an
address latch for each bit and a positive-edge master-slave flip-flop for
each data bit. The latch gate is high only while CLKI and ENR are both low.
Each flip-flop drives two data_load inverters, which stand for the write
drivers of a later release.

+--------------+-----------+-----------------------------------------------------------+
| Port         | Direction | Description                                               |
+==============+===========+===========================================================+
| CLK, Ai, Dc  | input     | macro clock, address bit i and data bit c                 |
+--------------+-----------+-----------------------------------------------------------+
| ENR          | input     | enable returned from the far end of its line              |
+--------------+-----------+-----------------------------------------------------------+
| CLKI, CLKB   | output    | buffered clock and its complement                         |
+--------------+-----------+-----------------------------------------------------------+
| ATi, ACi     | output    | true and complement of latched address bit i              |
+--------------+-----------+-----------------------------------------------------------+
| DQc          | output    | output of data flip-flop c                                |
+--------------+-----------+-----------------------------------------------------------+

wordline_driver
~~~~~~~~~~~~~~~

Its fields are rows, address_bits, bus, couplings and wire. It holds the
enable driver chain of two inverters, a NAND gate and line driver for each
predecode line, and for each row its segments of EN, ENR and the predecode
lines, its row gate and its wordline inverter. The row gate is a three-input
NAND of PA, PB and EN, with EN next to the output.

+--------------+-----------+-----------------------------------------------------------+
| Port         | Direction | Description                                               |
+==============+===========+===========================================================+
| CLKI         | input     | buffered clock, the input of the enable driver chain      |
+--------------+-----------+-----------------------------------------------------------+
| ENR          | output    | return line after its stub at row 0, to the latch gate    |
+--------------+-----------+-----------------------------------------------------------+
| ATi, ACi     | input     | latched address bits, the inputs of the predecoders       |
+--------------+-----------+-----------------------------------------------------------+
| WLr          | output    | wordline of row r after its driver contact, to column 0   |
+--------------+-----------+-----------------------------------------------------------+

bitcell_column
~~~~~~~~~~~~~~

Its fields are name, rows, first and wire. It holds the tile's 6T cell in
every row, with the drawn sizes and diffusion that ``doc/tile.rst`` gives,
and the segments of WL, BL and BLB. It is rendered twice, as
bitcell_column_first with ``first`` true for column 0, and as bitcell_column
for the other columns. The storage nodes of row r are Qr and QBr.

+--------------+-----------+-----------------------------------------------------------+
| Port         | Direction | Description                                               |
+==============+===========+===========================================================+
| WLP_r        | input     | wordline of row r as it arrives from the left             |
+--------------+-----------+-----------------------------------------------------------+
| WL_r         | output    | wordline of row r at this column, on to the next column   |
+--------------+-----------+-----------------------------------------------------------+
| BL_r         | inout     | this column's BL at row r, for the left column's coupling |
+--------------+-----------+-----------------------------------------------------------+
| NEXT_r       | inout     | next column's BL at row r, or VPWR in the last column     |
+--------------+-----------+-----------------------------------------------------------+
| BL, BLB      | inout     | the bitlines at row 0's end, to the column periphery      |
+--------------+-----------+-----------------------------------------------------------+
| VPWR, VGND   | supply    | supply and ground, also the body of every cell device     |
+--------------+-----------+-----------------------------------------------------------+

precharge
~~~~~~~~~

Its one field is columns. It holds a clock buffer that makes PCH, and on every
column two PMOS precharge devices and a PMOS equaliser, which are on while
CLK is low. Each of BL and BLB also has a weak long-channel PMOS keeper, on
while its own sense output is low, which holds the line against the leakage
of the off access devices while CLK stays high.

+--------------+-----------+-----------------------------------------------------------+
| Port         | Direction | Description                                               |
+==============+===========+===========================================================+
| CLKI         | input     | buffered clock, the input of the PCH buffer               |
+--------------+-----------+-----------------------------------------------------------+
| BLc, BLBc    | inout     | bitlines of column c at row 0's end                       |
+--------------+-----------+-----------------------------------------------------------+
| SBLc, SBLBc  | input     | sense outputs of column c, the gates of its keepers       |
+--------------+-----------+-----------------------------------------------------------+

sense_stage
~~~~~~~~~~~

Its one field is columns. It holds a skewed inverter on each of BL and BLB.
Its strong pfet puts the trip point above VDD/2, so it switches early in the
fall of its line.

+--------------+-----------+-----------------------------------------------------------+
| Port         | Direction | Description                                               |
+==============+===========+===========================================================+
| BLc, BLBc    | input     | bitlines of column c at row 0's end                       |
+--------------+-----------+-----------------------------------------------------------+
| SBLc, SBLBc  | output    | sense outputs of column c, high once their line falls     |
+--------------+-----------+-----------------------------------------------------------+

output_latch
~~~~~~~~~~~~

Its one field is columns. It holds a set-reset latch of two NOR gates on every
column and a Q buffer of two inverters.

+--------------+-----------+-----------------------------------------------------------+
| Port         | Direction | Description                                               |
+==============+===========+===========================================================+
| SBLc, SBLBc  | input     | sense outputs of column c, SBLBc to set and SBLc to reset |
+--------------+-----------+-----------------------------------------------------------+
| Qc           | output    | read data of column c                                     |
+--------------+-----------+-----------------------------------------------------------+

Device sizes
~~~~~~~~~~~~

Every device is an nfet_01v8 or pfet_01v8 of L 0.15 um unless the table
says otherwise. The row gate (0.84 um for all six devices) and the wordline
inverter (0.84 um nfet, 1.68 um pfet) are drawn, and wordline_driver.sp
writes their widths itself.

.. table:: Device widths of the periphery in SIZES

   +----------------------------------------------------------+-------------+---------------+
   | SIZES entries                                            | nfet W (um) | pfet W (um)   |
   +==========================================================+=============+===============+
   | clock_first, gate, gate_bar, address_out                 | 0.84        | 1.68          |
   +----------------------------------------------------------+-------------+---------------+
   | clock_second, predecode_driver, precharge_second         | 2.0         | 4.0           |
   +----------------------------------------------------------+-------------+---------------+
   | latch_pass, latch_keep, flop_pass, flop_keep, data_load  | 0.42        | 0.42          |
   +----------------------------------------------------------+-------------+---------------+
   | latch_store, flop_store, flop_out, latch, q_first        | 0.42        | 0.84          |
   +----------------------------------------------------------+-------------+---------------+
   | enable_first, precharge_first, q_second                  | 1.0         | 2.0           |
   +----------------------------------------------------------+-------------+---------------+
   | enable_second                                            | 4.0         | 8.0           |
   +----------------------------------------------------------+-------------+---------------+
   | predecode_gate                                           | 1.26        | 0.84          |
   +----------------------------------------------------------+-------------+---------------+
   | sense                                                    | 0.42        | 1.26          |
   +----------------------------------------------------------+-------------+---------------+
   | precharge, equaliser                                     | none        | 1.0, 0.84     |
   +----------------------------------------------------------+-------------+---------------+
   | keeper                                                   | none        | 0.42 at L 1.0 |
   +----------------------------------------------------------+-------------+---------------+

Lines as distributed RC
-----------------------

Every line of the array is one extracted RC segment a row, or a column for the
wordline, with its C to ground. The values come from
``build/wire/extraction.json``, and ``doc/tile.rst`` and
``reports/tile_extraction.md`` give them. The wordline starts at the wordline
driver at column 0. BL and BLB start at the column periphery, and EN and the
predecode lines at their drivers, all at row 0's end. Row r's segment of a
line along the height runs from the node of row r-1, or from the line's driver
for row 0, to the node of row r. ENR is joined to EN at row R-1 and runs back
to row 0. A predecode segment is tapped in a row whose code uses the line and
passing in every other row, and each kind carries its own R and C.

.. table:: Lines of the netlist

   +--------+-------------------------------------+-------------------------------------------+
   | Line   | Every cell or row also has          | Coupling capacitors a row                 |
   +========+=====================================+===========================================+
   | WL     | no extracted part                   | none                                      |
   +--------+-------------------------------------+-------------------------------------------+
   | BL     | contact into the access drain, R    | BLB of its column (BL-BLB), VPWR in       |
   |        | end of BL                           | column 0 (BLB-BL left)                    |
   +--------+-------------------------------------+-------------------------------------------+
   | BLB    | contact into the access drain, R    | BL of the next column, or VPWR in the     |
   |        | end of BLB                          | last (BLB-BL right)                       |
   +--------+-------------------------------------+-------------------------------------------+
   | EN     | stub to the row gate, R end of EN   | ENR of its row (EN-ENR)                   |
   +--------+-------------------------------------+-------------------------------------------+
   | ENR    | nothing                             | EN of its row                             |
   +--------+-------------------------------------+-------------------------------------------+
   | PA, PB | when tapped, tap and stub to the    | bus neighbours, by the rule below         |
   |        | row gate, R end of predecode tapped |                                           |
   +--------+-------------------------------------+-------------------------------------------+

Each coupling is its own capacitor between the two nets and is never part
of a C to ground. Two predecode lines that are bus neighbours couple in
every row. A pair with a tapped line takes the tapped line's value toward
the other, which is tapped right when the left line is tapped and tapped
left when only the right one is. When both are tapped, the left line's value
is taken, and two passing lines take passing right. The first and last line
of the bus couple on their outer side to VGND with the value of their own
kind, that is tapped left for PA0 and tapped right for the last PB line where
they are tapped, and passing right where they pass.

Note that a tap stub runs toward the row gate under every bus line to the
right of its own line. The tapped right value holds its crossing under the
right neighbour, and the netlist leaves out the crossings beyond it. By the
difference of passing left and tapped left, each such crossing is about
10 aF, against some 400 aF of coupling between neighbours.

The extracted end values are placed as follows.

* WL bare gives the driver contact and poly pad, at the driver output. The
  dummy pitch gives its own R and C at the start of column 0.
* The R end values of BL, BLB, EN and predecode tapped stand for a part that
  every unit has, and the table above places them.
* The end value of ENR is the stub from the return line into the address
  latch gate, because the strip's load gate below row 0 stands where those
  latches are.
* The C end values of BL, BLB, EN and predecode tapped are left out, because
  they stand for the fringe at the two ends of the extraction strip.
* Both end values of predecode passing are left out, because they stand for
  the stub to the strip's own load gate below row 0, which the array does
  not have.

The dummy lines
---------------

At each edge of the array a pair of metal 1 lines on VPWR, with no cells,
takes the place of a neighbour column. The wordline crosses the driver-side
pair over field oxide, so bitcell_column_first puts that pitch's R and C to
ground on every wordline before the first cell, and column 0's BL couples to
the pair. The last column's BLB couples to the far pair. There are no dummy
cells because the wordline is poly through the access gates. A dummy cell
would either load the wordline with its gates or short the driver to
ground, and it would hold no value.

Predecode and taps
------------------

Predecoder A decodes the low ceil(n/2) address bits into the PA lines and
predecoder B the high floor(n/2) bits into the PB lines. The bus runs from
PA0 to the last PA line and then from PB0 to the last PB line. Row r taps
PA(r mod 2^ceil(n/2)) and PB(r div 2^ceil(n/2)), so a PA line is tapped
every 2^ceil(n/2) rows and a PB line on a block of that many neighbouring
rows. When R is not a power of two, a PB line may have a short last block or
no tap at all.

The slowest row is found from this tap layout. ``taprow.wire.predecode``
gives the Elmore delay from the predecoder to the row gate of every tap. It
uses the loaded C of each segment at the chosen corner from
``build/wire/capacitance.json``, the device C of a tap, and the driver
resistance of 2009 ohm that ``reports/predecode_driver.md`` measured. Each
row is ranked by the later of its two lines. On equal delays the higher row
is taken, and within a row the PB line is named.

The setup benches of A step between two codes whose lines are bus
neighbours. The step ends on the slowest row and starts from a code that
differs from it only in the slowest line's half, where it selects that
line's lower-numbered neighbour, or line 1 when the slowest line is line 0.
``taprow macro netlist --rows R --width 4`` printed the table below from the
present results of ``make wire``. At R 200 the slowest row is 191, the last
of PB11's sixteen taps, and not row 199, which PB12 reaches with eight.

.. table:: Slowest row and bus-neighbour step at W 4 and tt

   +-----+---+--------+---------+------+---------+-------+------------+
   | R   | n | PA, PB | Slowest | Line | Elmore  | Other | Step       |
   |     |   | lines  | row     |      | (ps)    | line  | (codes)    |
   +=====+===+========+=========+======+=========+=======+============+
   | 24  | 5 | 8, 4   | 23      | PB2  | 80.0    | PA7   | 15 to 23   |
   +-----+---+--------+---------+------+---------+-------+------------+
   | 200 | 8 | 16, 16 | 191     | PB11 | 506.6   | PA15  | 175 to 191 |
   +-----+---+--------+---------+------+---------+-------+------------+
   | 256 | 8 | 16, 16 | 255     | PA15 | 652.1   | PB15  | 254 to 255 |
   +-----+---+--------+---------+------+---------+-------+------------+

The stored pattern
------------------

A 6T cell with no initial condition settles at its metastable point, so
every run needs the stored pattern. ``taprow.macro.pattern`` keeps it as one
table of R words, in which bit c of a word is column c and a 1 is Q at VDD.
The three views below are written from that table, the .ic lines eight
nodes a line, and each view can be read back into a table.

.. table:: Views of the stored pattern

   +------------------------+-------------------------+----------------------------------------+
   | View                   | Method of StoredPattern | Form of one entry                      |
   +========================+=========================+========================================+
   | bench .ic lines        | ic_lines(instance, vdd) | v(xmacro.xcolumn0.q0)=1.8              |
   +------------------------+-------------------------+----------------------------------------+
   | signoff start entries  | start_entries()         | xcolumn0.q0 set to "vdd" or "0"        |
   +------------------------+-------------------------+----------------------------------------+
   | Verilog initial memory | verilog_initial(memory) | memory[0] = 4'b1011;                   |
   +------------------------+-------------------------+----------------------------------------+

The all-zero word sits at the slowest row and the all-one word at the first
code of the bus-neighbour step. Every other row holds a mixed word, drawn in
row order from a generator with the fixed seed 130 and drawn again when it
is all zeros or all ones. The ``.pattern`` file has a header line
``rows R width W`` and one line a row with the row number and the word's
binary digits, bit W-1 first. The file of R 24, W 4 begins as follows.

::

   rows 24 width 4
   0 1011
   1 0111

Using it
--------

``make netlist ROWS=24 WIDTH=6`` renders one size, running ``make wire``
first when its results are older than their sources. Without ROWS and WIDTH
it renders R 16, W 4. The target calls ``taprow macro netlist``, which you
can also run directly.

.. table:: Options of taprow macro netlist

   +-----------------+-----------------------------+-------------------------------------------+
   | Option          | Default                     | Meaning                                   |
   +=================+=============================+===========================================+
   | --rows, --width | required                    | R from 16 to 256 and W from 4 to 16       |
   +-----------------+-----------------------------+-------------------------------------------+
   | --out           | build/netlist               | folder of the three files                 |
   +-----------------+-----------------------------+-------------------------------------------+
   | --extraction    | build/wire/extraction.json  | result of taprow wire extract             |
   +-----------------+-----------------------------+-------------------------------------------+
   | --capacitance   | build/wire/capacitance.json | result of taprow wire loaded              |
   +-----------------+-----------------------------+-------------------------------------------+
   | --corner        | tt                          | corner of the C that ranks the rows       |
   +-----------------+-----------------------------+-------------------------------------------+
   | --compact       | off                         | write the compact form on the kit's cards |
   |                 |                             | of this corner, under OUT/CORNER          |
   +-----------------+-----------------------------+-------------------------------------------+

The command writes NAME.sp, NAME.layout.json and NAME.pattern, where NAME
is taprow_rR_wW. NAME.sp holds the block subcircuits and the macro
subcircuit NAME. NAME.layout.json holds the taps of every line in bus order,
the slowest row with both its lines and their delays, the bus-neighbour
codes, the driver resistance and the corner. The command prints the name,
the address bits, the transistor count, the taps of each line, the slowest
row and line with its Elmore delay, the step and the rows of the two full
words.

In the subcircuit form the netlist includes no device models. A bench
includes the kit's library at its corner with ``.lib``, then includes the
netlist and instantiates the macro.

The hold bench of ``taprow.macro.hold`` holds CLK low with one address
applied and D low, starts from the stored pattern, and runs a transient of
2 ns in steps of 10 ps. A bit holds when, at the end, its high node is above
0.9 VDD and its low node below 0.1 VDD. ``run_hold`` writes the deck to
``build/runs/macro_hold`` by default and stops ngspice after 600 s.
``tests/test_macro_hold.py`` renders R 16, W 4 and runs the bench at tt, and
CI runs it in ``make test``.

The renderer stops with a MacroError that names the value, and the command
exits with status 1. It stops on a size out of range, for example
``300 rows is outside the macro's range of 16 to 256``, and on a missing
extraction result, ``build/wire/extraction.json is missing; run make wire
first``. It also stops when the result lacks a line, a value or a coupling,
as in ``the extraction result has no coupling EN-ENR``, when a value is not a
positive number, and when an end value stands for the wrong kind, as in
``the R end value of line BL stands for 'once a line', and the netlist needs
'every unit'``.

The compact form
----------------

In the subcircuit form each transistor is an instance of the kit's
sky130_fd_pr__nfet_01v8 or pfet_01v8 subcircuit, and ngspice builds 48
model bins for every instance. Memory then grows by about 0.8 MB a
transistor, and R 256, W 16 does not load in 20 GiB. The compact form is
the same netlist with each transistor written as an M element on a model
card of its own size. ``taprow.macro.cards`` reads the kit's model library
in place when the netlist is written. It takes the section of the corner
(tt, ss or ff), evaluates its parameters with the mismatch and process
switches as the section sets them, and for each distinct device, width and
length writes the bin that the kit's subcircuit would pick, once, above the
block subcircuits. Nothing of the kit is copied into the repository.

Each M element keeps the nodes, width, length, area and perimeter of the
instance it replaces. It also carries the values that the kit's subcircuit
passes to its transistor (nrd, nrs, sa, sb, sd, nf and delvto), evaluated
for its size. The file sets ``.option scale=1e-06`` as the kit does, so a
bench of the compact form includes only the netlist and no library of the
kit. A compact netlist holds the cards of one corner, so it is written to
build/netlist/CORNER/NAME.sp, and a bench at another corner refuses it.

A bin holds a size when its lmin and wmin are at most the size and its lmax
and wmax are more, with the size in metres. A size within a relative 1e-9
of a bound stands on it, because a width of 0.42 in microns times the scale
falls one rounding short of the bound 4.2e-7. A size that no bin holds fails
with a CardError that names the device and the size, as in ``no bin of
sky130_fd_pr__nfet_01v8 at tt holds sky130_fd_pr__nfet_01v8 w=5 l=0.15``.
The reader also stops on a missing or unreadable model file, a section the
library lacks, a parameter defined twice with different values, an
expression it cannot evaluate, a statistical term that is switched on, and
a library with no scale option.

``tests/test_cards.py`` holds each of the macro's device sizes at R 16,
W 4 and ten widths on and between bin edges against the kit's subcircuit at
tt, ss and ff in ngspice. For each size it checks that the card is the bin
that ngspice picked for the subcircuit, as ``showmod`` names it. It also
checks that drain current, gm, gds and five capacitances of the operating
point agree to within 1e-9 of each other.

``taprow macro equivalence`` runs the all-zero point of the read bench in
both forms at once, one ngspice process each, and compares every access
time and 20-80% output slew of Q[0] and Q[W-1]. The two forms must agree to
0.1%. ``--corners`` takes a comma list, and ``--report FILE`` writes a short
report. CI runs the tt case at R 16, W 4 in ``make test``, and
``reports/macro_equivalence.md`` holds the run at tt, ss and ff.

Functional benches
------------------

``taprow macro bench`` renders one size, runs one of the benches below on
it in one ngspice process, and judges every point of the bench. Each point
of a bench is a set of .param values of the one circuit, so the models and
the netlist are loaded once. The bench prints its figures as it runs, and
it writes them to summary.json in its run folder,
``build/runs/macro_bench/BENCH_NAME_CORNER``. It exits with status 1 and
names the deck, point, cycle and figure of every failure. The run folder of
a compact-form bench ends in ``_compact``. The summary also holds the peak
resident memory of the ngspice process, which is written beside the deck as
BENCH.peak.

.. list-table:: Benches
   :header-rows: 1
   :widths: 12 50 38

   * - Bench
     - Stimulus
     - Must hold
   * - read
     - For X the all-zero, the all-one and one mixed word, read X, its
       complement and X again, with Q starting at the complement of X. A
       moves in the middle of each low phase. Where R is not a power of two,
       a fourth cycle reads address R.
     - Q moves once a read without a glitch, the fourth cycle leaves Q as it
       was, and every cell keeps its bit.
   * - falling
     - A moves in the high phase of four cycles, at 0.1, 0.25, 0.4 and 0.49
       of the period after the rising edge, through the all-zero, all-one,
       mixed and complement rows. Four more cycles read every touched row
       again with A moved in the low phase.
     - The same as the read bench, so a row written at a falling edge shows
       on Q when it is read back and in its cells at the end.
   * - stopped
     - At the corner's process and VDD and at 100 C, read the all-zero or
       the all-one word, then take a second edge on the same row or on
       address R, and hold CLK high for 2 ms.
     - Q does not move while CLK is high, and every cell keeps its bit.
   * - step
     - The all-zero point of the read bench at each step given by
       ``--steps``.
     - The chosen step is the largest whose access times all lie within
       0.2% of the smallest step's.
   * - cost
     - One read of the all-zero word at its row, with Q starting at the
       all-one word. This is the one cycle that a CLK to Q point needs.
     - The same as the read bench. The report of the cost run times its
       transient.

The clock has equal high and low phases of 2 ns and 16 ps a row, and CLK
and each address bit ramp from rail to rail in 50 ps. D is held low. The
deck starts from the stored pattern as initial conditions, and the output
latch starts from the complement of the first word read.

This clock is the benches' stimulus and not a rating of the macro. The read
bench has passed with it at R 16, W 4 at tt, ss and ff and at R 24, W 4 and
R 64, W 8 at tt, in ``reports/macro_benches.md``. At ss it fails to read the
far row of R 256, and with device mismatch some reads of the far row of
R 128, W 16. The clock that a size needs is its min_period, which this
release does not characterise.

Q is judged at 0.1, 0.5 and 0.9 of VDD. In each cycle, from its rising edge
to the next, a bit that must change crosses each of the three levels once
and a bit that must hold crosses none, and every bit ends within 0.1 VDD of
its rail. A bit that crosses a level three times is a glitch. The access
time is taken from CLK at half VDD to Q at half VDD on Q[0] and Q[W-1],
because the dummy lines at the array's edges are stiffer than an inner
neighbour, and the slower of the two is the one to quote. At the end of the
transient every cell is compared with its stored bit by the rule of the
hold bench.

Every bench transient runs at 10 ps, the step that the step study in
``reports/macro_benches.md`` chose, and ngspice's largest step is that step
too. The stopped-clock bench is the
exception. Its transient allows a largest step of 1 us, and a breakpoint at
every 10 ps until the second read has settled keeps the read itself at the
bench step. It also sets gmin to 1e-15 S, because the default of 1e-12 S
adds about 1.8 pA to every junction, far above the leakage of an off cell
at 25 C.

.. table:: Options of taprow macro bench

   +-----------------+-------------------------+-------------------------------------------+
   | Option          | Default                 | Meaning                                   |
   +=================+=========================+===========================================+
   | BENCH           | required                | read, falling, stopped, step or cost      |
   +-----------------+-------------------------+-------------------------------------------+
   | --rows, --width | required                | R from 16 to 256 and W from 4 to 16       |
   +-----------------+-------------------------+-------------------------------------------+
   | --corner        | tt                      | tt, ss or ff                              |
   +-----------------+-------------------------+-------------------------------------------+
   | --step          | 10                      | transient step in ps                      |
   +-----------------+-------------------------+-------------------------------------------+
   | --steps         | 1 2 5 10 20 50          | steps of the step study in ps             |
   +-----------------+-------------------------+-------------------------------------------+
   | --runs          | build/runs/macro_bench  | folder of the run folders                 |
   +-----------------+-------------------------+-------------------------------------------+
   | --out           | build/netlist           | folder of the rendered netlist            |
   +-----------------+-------------------------+-------------------------------------------+
   | --form          | subckt                  | subckt, or compact for M elements on the  |
   |                 |                         | kit's cards of the corner                 |
   +-----------------+-------------------------+-------------------------------------------+
   | --judge-only    | off                     | judge the earlier run in the run folder   |
   |                 |                         | again, without ngspice                    |
   +-----------------+-------------------------+-------------------------------------------+

For example, ``.venv/bin/taprow macro bench read --rows 16 --width 4
--corner tt`` runs the read bench that CI runs in ``make test``.

``--judge-only`` reads the deck, log, exit status and waves that an earlier
run left in the run folder and judges them again. It refuses a folder whose
deck differs from the deck that the bench writes now. Use it when the
judging failed after ngspice had finished, so that a long run need not be
repeated. The summary then records that the run was judged again.

Read margins
~~~~~~~~~~~~

Two margins of the read column are measured on their own decks by
``taprow.macro.margins``, and each is checked by a second simulation.

* The keeper must lose to the reading cell at ss. A DC deck holds a line
  at a fixed voltage and measures the cell's pull-down and the keeper's
  pull-up on it, at VDD/2 and at the sense trip. A transient discharges a
  100 fF line through the cell with the keeper on and off, and
  1 - slope on / slope off at VDD/2 gives the same ratio again. The two must
  agree within 30%, so that a figure off by a factor of 2 fails.
* The quiet line of an all-zero read must stay above the sense trip. The
  sense trip is the input at which the sense inverter's output equals its
  input, from a DC sweep, and a 100 ns ramp must give it within 2%. After a
  read bench, the lowest BLB beside a falling BL is played back on a
  reduced deck of that one line, with its wire C, its coupling, its cells
  and the precharge and sense stage of one column, driven by the bench's
  own CLK and neighbour waves. The two droops must agree within 30%, and the
  bench's minimum must lie above the trip.

The read bench runs the quiet-line check itself. ``taprow macro margins
--corners tt ss ff`` runs the keeper and trip decks and writes summary.json
under ``build/runs/margins/CORNER``.

Results
~~~~~~~

``scripts/macro_benches.py`` gathers the summary files of the runs into
``reports/macro_benches.md``, which names the command and commit of each
run. It holds the access times, the step study, the margins, and the time
points and seconds of every transient.

Point cap
~~~~~~~~~

Every transient that the taprow package runs carries a cap on its time
points. The cap is 20 times the points that its largest step needs over its
span, plus 5000. ngspice stops the transient when it reaches the cap, and the run then
fails with its deck and point named.

Limits of this release
----------------------

* The periphery is not drawn yet. That is the input register, the
  predecoders, the enable chain, the precharge, the sense stage and the
  output latch. The ad, as, pd and ps of its devices follow the diffusion
  lengths of the drawn tile and slice, 0.29 um at a contacted end and
  0.175 um at a diffusion shared with the next gate.
* In the subcircuit form ngspice's memory grows with the transistor count.
  ``reports/macro_load.md`` gives the load time and peak memory of R 16, W 4,
  R 64, W 8 and R 256, W 16 in that form, and the largest size does not load.
  ``reports/macro_cost.md`` gives the seconds and peak memory of one read in
  both forms at R 16, W 4, R 64, W 8, R 128, W 16 and R 256, W 16, and names
  the run that measured them.
* The benches run the subcircuit form unless ``--form compact`` is given.
  The initial operating point under the stored pattern's .ic lines grows
  fastest with the array, in both forms.
* The stopped-clock bench has run at R 24, W 4. At R 200, W 4 it had not
  finished the first of its four points after 90 minutes in the subcircuit
  form, and it has not been run in the compact form.
* The benches of this release read only, and no clock of the macro is
  rated. The min_period and pulse-width benches, which also move A in the
  high phase, come with the macro's Liberty.
