Bitcell tile, driver slice and predecode bus
============================================

The array is built from two drawn units. The bitcell tile is one 6T cell of
the read macro, and the wordline driver's row slice is the decoder and driver
of one row. The predecode lines that run the array's height beside the slices
are drawn as a bus strip of their own. All of them are drawn to logic design
rules on sky130A by a Magic Tcl generator, and every per-unit R and C that the
wire model and the block templates use is extracted from strips of these
units.

The bitcell tile
----------------

The tile is 2.19 um wide along the wordline and 4.50 um high along the
bitlines. The wordline runs in poly through both access gates with no metal
strap. BL and BLB run in metal 1 over the access transistors, and VGND and
VPWR run in metal 1 between them. Two metal 2 rails, VGND at the bottom and
VPWR at the top, join the supplies of neighbouring tiles, so the supplies form
a grid in every strip. Each tile has its own substrate tap and n-well tap.

.. list-table:: Ports of the bitcell tile
   :header-rows: 1

   * - Port
     - Layer of the label
     - Description
   * - WL
     - metal 1 pad at the left end, on a poly contact
     - wordline, the gates of both access transistors
   * - BL
     - metal 1
     - bitline of the access transistor on Q
   * - BLB
     - metal 1
     - bitline of the access transistor on QB
   * - VGND
     - metal 1
     - ground and substrate tap
   * - VPWR
     - metal 1
     - supply and n-well tap

.. list-table:: Transistors of the bitcell tile
   :header-rows: 1

   * - Name
     - Device
     - W (um)
     - L (um)
     - Role
   * - XM5, XM6
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - access transistors on BL and BLB
   * - XM1, XM2
     - sky130_fd_pr__nfet_01v8
     - 0.64
     - 0.15
     - pull-downs
   * - XM3, XM4
     - sky130_fd_pr__pfet_01v8
     - 0.42
     - 0.15
     - pull-ups

The dummy pitch
~~~~~~~~~~~~~~~

Between the driver and column 0 the array has one dummy pitch of the tile's
width. It holds a pair of metal 1 lines on VPWR at the places of BL and BLB,
joined to the VPWR rail in metal 2, and no cell. Column 0 therefore has the
same neighbour on its BL side as every other column. The poly wordline
crosses the dummy pitch over field oxide, so the pitch is part of the drawn
and extracted wordline. It carries no cell because the wordline is the access
gates themselves. A dummy cell would either put its gates on the wordline or
short the driver to ground, and it would hold no stored value.

The driver slice
----------------

The slice has the row pitch of 4.50 um and is 9.10 um wide. It holds the row
gate, a three-input NAND of PA, PB and EN with EN next to the output, and the
wordline inverter. Six metal 1 lines run the array's height through it. These
are VGND, VPWR, the return line ENR, the enable EN and the predecode lines PB
and PA. PA, PB and EN reach their gates through poly. ENR passes through with
no device, because it only carries the enable back from the far end of its
line.

.. list-table:: Ports of the driver slice
   :header-rows: 1

   * - Port
     - Layer of the label
     - Description
   * - PA, PB
     - metal 1, along the height
     - predecode inputs of the row gate, one of each half
   * - EN
     - metal 1, along the height
     - enable from the internal clock
   * - ENR
     - metal 1, along the height
     - enable returned from the far end of EN
   * - WL
     - metal 1 pad at the right end
     - wordline output of the row
   * - VGND, VPWR
     - metal 1, along the height
     - ground and supply

The row gate's transistors are sky130_fd_pr__nfet_01v8 and pfet_01v8 of
W 0.84 um and L 0.15 um. The wordline inverter has an nfet of W 0.84 um and a
pfet of W 1.68 um.

The predecode bus
-----------------

The address is predecoded in two halves, and every predecode line runs the
array's height. A row whose code uses a line taps it with a poly stub to its
row gate, and every other row only passes under it. A line is therefore made
of two kinds of row segment, tapped and passing, and each kind has its own
extracted wire C. The lines run side by side as a bus, so each line also
couples to its two bus neighbours.

One row of the bus is 3.80 um wide and has the slice's row pitch of 4.50 um.
Three bus lines, P_LEFT, P and P_RIGHT, run in metal 1 along the height,
0.26 um wide at the 0.5 um pitch of the slice's lines. P is the line whose
values are used, and P_LEFT and P_RIGHT are its bus neighbours. VGND and
VPWR run in metal 1 beside the bus, and two metal 2 rails, VGND at the bottom
and VPWR at the top, join them as in the tile. Each row holds one
sky130_fd_pr__nfet_01v8 gate of W 0.42 um and L 0.15 um with its source and
drain on VGND, which stands for the row gate input that a tap feeds, and a
substrate tap under VGND.

The bus is drawn in two strips.

* In predecode_tapped_K, P taps every row with a tap contact and a poly stub
  that passes under P_RIGHT to the row's gate. The gates are there so that
  the resistance extraction has a device terminal at the end of every tap.
  The port of P is at the bottom edge of row 0.
* In predecode_passing_K, P_LEFT taps every row instead, and its stub passes
  under P. P thus sees the stub of a neighbour's tap in every row, as a
  passing segment can in the array. P has no tap of its own. It has one load
  gate below row 0, because Magic's resistance extraction gives a net with no
  device no resistance, and its port is at the top of the strip. The
  resistance of P is therefore measured over the whole strip, from the port
  down to that gate.

.. list-table:: Ports of the predecode bus strips
   :header-rows: 1

   * - Port
     - Layer of the label
     - Place in predecode_tapped_K
     - Place in predecode_passing_K
     - Description
   * - P_LEFT
     - metal 1
     - bottom
     - bottom
     - left bus neighbour of P, tapped in every row of the passing strip
   * - P
     - metal 1
     - bottom
     - top
     - the predecode line whose tapped or passing segment is fitted
   * - P_RIGHT
     - metal 1
     - bottom
     - bottom
     - right bus neighbour of P, never tapped
   * - VGND
     - metal 1
     - bottom
     - bottom
     - ground, the source and drain of every gate, and the substrate taps
   * - VPWR
     - metal 1
     - bottom
     - bottom
     - supply

Strips
------

A strip is K units in one direction, with K of 1, 2, 4, 8 and 16. Each strip
is a flat cell, because Magic extracts resistance within one cell only. The
last column of the table names the lines that are fitted on each family.

.. list-table:: Strips
   :header-rows: 1
   :widths: 20 22 34 24

   * - Cells
     - Units
     - Ports
     - Lines fitted
   * - bitcell_row_K
     - the dummy pitch, then K tiles along the wordline
     - WL at the left end, before the dummy pitch, BL_i and BLB_i of each
       tile, VGND, VPWR
     - WL
   * - bitcell_row_bare_K
     - K tiles along the wordline, with no dummy pitch
     - WL at the left end, BL_i and BLB_i of each tile, VGND, VPWR
     - WL bare
   * - bitcell_column_K
     - K tiles along the bitlines, one column
     - WL_i of each row, BL and BLB at the bottom, VGND, VPWR
     - BL one column, BLB one column
   * - bitcell_column3_K
     - K rows of three tiles, three columns
     - WL_i of each row, BL_0, BLB_0, BL_1, BLB_1, BL_2 and BLB_2 at the
       bottom, VGND, VPWR
     - BL (net BL_1) and BLB (net BLB_1) of the middle column
   * - driver_column_K
     - K slices along the array's height
     - PA, PB and EN at the bottom, WL_i of each row, ENR at the top, VGND,
       VPWR
     - EN, ENR
   * - predecode_tapped_K
     - K bus rows in which P taps every row
     - P_LEFT, P and P_RIGHT at the bottom, VGND, VPWR
     - predecode tapped (net P)
   * - predecode_passing_K
     - K bus rows in which P_LEFT taps every row
     - P_LEFT and P_RIGHT at the bottom, P at the top, VGND, VPWR
     - predecode passing (net P)

The column values that the array uses come from the middle column of
bitcell_column3_K, because only that column has a neighbour column on each
side, as every column of the array has. The one-column strips are kept for
comparison, and their lines are named "BL one column" and "BLB one column".
The bare row strips are extracted only to give the dummy pitch its own R and
C.

Note that PA and PB of driver_column_K are not fitted. Every slice of that
strip taps the same PA and PB lines, which no predecode line of the array
does. The predecode bus strips give the values of the predecode lines
instead.

Note also that driver_column_K adds one gate below the first slice on ENR,
where the address latches would be. Magic's resistance extraction works from
the devices on a net, and without that gate it gives ENR no resistance. The
load gate of predecode_passing_K is there for the same reason.

Making and checking the layout
------------------------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make layout``
     - draws every cell into ``build/layout`` as .mag and GDS, and stops on
       any error of Magic's full DRC rules
   * - ``make wire``
     - extracts the strips, fits R, C to ground and the couplings,
       measures the loaded C, and recomputes the Sakurai coefficients that
       doc/wire.rst describes
   * - ``taprow wire report``
     - writes the report Extraction of the tile and slice lines from the two
       results of ``make wire`` in ``build/wire``
   * - ``make tile``
     - loads every device size at tt, ss and ff, runs ``make wire``, and
       runs ``signoff run signoff/tile.toml``

``signoff/tile.toml`` lists eight cells. These are the tile, the slice,
bitcell_row_16, bitcell_column_16, bitcell_column3_16, driver_column_16,
predecode_tapped_16 and predecode_passing_16. signoff judges drc, lvs and pex
on each against the schematics in ``spice/tile``. Its bench
``spice/benches/bitcell_read.sp`` reads two tiles with both bitlines held at
VDD, and both must keep their data at every corner. Its faults check applies
``tests/faults/narrow_wordline.patch``, which draws the wordline below the
minimum poly width, to a copy of the project, and ``make layout`` must stop
there. The schematics of the strips are generated by
``taprow.wire.tile.write_schematics``, and a test holds the committed files to
it.

The model-bin bench, ``taprow model-bins``, reads every schematic of
``spice/tile`` that holds transistors and simulates each distinct device size
at tt, ss and ff, in one ngspice process a corner. It fails on any size that
has no model bin.

Extracted values
----------------

``taprow wire extract`` runs Magic's extraction with resistance and coupling
capacitance on every strip. For each line it computes the total R from the
port to the farthest device terminal and the total C to ground, and fits both
against K by least squares. The slope is the per-unit value and the intercept
is the end value. The couplings between neighbouring lines are fitted the
same way. Per-micron values divide by the drawn pitch.

The values below were made by ``make wire`` and ``taprow wire report`` at
the commit that the report Extraction of the tile and slice lines
(``reports/tile_extraction.md``) names. That report gives every figure with
more digits, the fit residuals, the per-micron values and the ss and ff
corners.

.. list-table:: Per-unit values, loaded C at tt
   :header-rows: 1

   * - Line
     - Pitch (um)
     - R a unit (ohm)
     - C to ground a unit (fF)
     - Couplings a unit (fF)
     - Loaded C a unit at tt (fF)
   * - WL
     - 2.19
     - 703.7
     - 0.2288
     - none
     - 0.9859
   * - BL
     - 4.50
     - 2.446
     - 0.7240
     - 0.2497
     - 1.2936
   * - BLB
     - 4.50
     - 2.446
     - 0.7226
     - 0.2497
     - 1.2922
   * - BL one column
     - 4.50
     - 2.446
     - 0.8815
     - 0.0002
     - 1.2016
   * - BLB one column
     - 4.50
     - 2.446
     - 0.8720
     - 0.0002
     - 1.1921
   * - EN
     - 4.50
     - 2.164
     - 1.0328
     - 0.4072
     - 2.8836
   * - ENR
     - 4.50
     - 2.163
     - 0.5553
     - 0.4072
     - 0.9626
   * - predecode tapped
     - 4.50
     - 2.164
     - 0.4290
     - 0.8273
     - 1.2563
   * - predecode passing
     - 4.50
     - 2.163
     - 0.1473
     - 0.8218
     - 0.9691

WL bare has the same per-unit values as WL and differs only in its end
values. The loaded C of the predecode segments holds no device, because the
row gate input of a tap is reported apart (see Predecode taps below).

Fit rule
~~~~~~~~

A fit whose largest residual is over 1% of the line's own part at 16 units,
that is 16 times the slope, stops ``taprow wire extract``, and nothing is
written then. The limit is set against the line's own part and not against
its whole 16-unit value, because the end value can be most of a short metal
line's total. EN, for example, has an end value of 1199 ohm against 2.164 ohm
a unit, so a limit on the total would let a strip with a wrong port
resistance through. The rule applies to R, to C to ground and to every
coupling.

C to ground and couplings
~~~~~~~~~~~~~~~~~~~~~~~~~

The C to ground of a line is its capacitance to the substrate, the supplies,
the lines that cross it and the cells' own nodes. It leaves out every
capacitor to the neighbours named for the line in the table below, because
those are couplings and are kept apart. It also leaves out every gate and
junction, because Magic extracts the transistors as devices.

.. list-table:: Neighbours left out of the C to ground
   :header-rows: 1

   * - Line
     - Nets left out
   * - WL, WL bare
     - none
   * - BL
     - BLB_0, BLB_1
   * - BLB
     - BL_1, BL_2
   * - BL one column
     - BLB
   * - BLB one column
     - BL
   * - EN
     - ENR
   * - ENR
     - EN
   * - predecode tapped, predecode passing
     - P_LEFT, P_RIGHT

The couplings are read from Magic's .ext files, because the netlist rounds
each capacitor to the attofarad, and each is fitted a unit like the lines.

.. list-table:: Couplings a unit
   :header-rows: 1

   * - Coupling
     - Nets
     - Strips
     - C a unit (aF)
   * - BL-BLB
     - BL_1 and BLB_1
     - bitcell_column3_K
     - 0.1939
   * - BLB-BL left
     - BLB_0 and BL_1
     - bitcell_column3_K
     - 249.5
   * - BLB-BL right
     - BLB_1 and BL_2
     - bitcell_column3_K
     - 249.5
   * - BL-BLB one column
     - BL and BLB
     - bitcell_column_K
     - 0.1939
   * - EN-ENR
     - EN and ENR
     - driver_column_K
     - 407.2
   * - tapped left
     - P_LEFT and P
     - predecode_tapped_K
     - 407.2
   * - tapped right
     - P and P_RIGHT
     - predecode_tapped_K
     - 420
   * - passing left
     - P_LEFT and P
     - predecode_passing_K
     - 417.7
   * - passing right
     - P and P_RIGHT
     - predecode_passing_K
     - 404.1

The BL to BLB coupling within a column is below one attofarad a tile,
because VGND and VPWR lie between them. The coupling from one column's BLB
to the next column's BL is about a quarter of the middle bitline's wire C,
which is why the column values come from the three-column strips. A test
compares BLB-BL left and right, EN-ENR and the four bus couplings with the
value that Magic's metal 1 sidewall coefficient gives for the drawn spacing,
and each must lie within 0.8 to 1.25 times that value. For BLB to BL the hand
value is 235.7 aF against 249.5 aF extracted.

In the macro netlist, which doc/macro.rst describes, the RC segments of a
line carry its C to ground, and each coupling is its own capacitor between the two
lines. The loaded C is the C to ground, each of the line's couplings once, as
to a neighbour that stays put, and the device C of one unit. It goes into the
Elmore, Sakurai and scale formulas. For a 256-row BL at tt, with end values
and the cell's drive left out, R C l^2 / 2 is 103.7 ps with the coupling
counted once and 83.7 ps without it.

End values
~~~~~~~~~~

Each intercept stands either for a part that every unit has, which a line of
any length carries once on its path to the farthest terminal, or for a part
that the line has once at one of its ends.

.. list-table:: End values and what they stand for
   :header-rows: 1
   :widths: 14 9 30 9 38

   * - Line
     - R end (ohm)
     - R end stands for
     - C end (fF)
     - C end stands for
   * - WL
     - 891.4
     - once a line, the driver contact, its poly pad and the dummy pitch
     - 0.5551
     - once a line, the driver pad and the dummy pitch
   * - WL bare
     - 187.7
     - once a line, the driver contact and its poly pad
     - 0.2485
     - once a line, the driver pad
   * - BL, BLB, and both one column
     - 250.6
     - every unit, the contact from the bitline into the access drain
     - 0.0123 to 0.0124
     - once a line, the fringe at the two ends of the strip
   * - EN
     - 1199
     - every unit, the poly stub from the line to its row gate
     - 0.0192
     - once a line, the fringe at the two ends of the strip
   * - ENR
     - 300.2
     - once a line, the stub to the load gate below row 0, which only the
       strip has
     - 0.3185
     - once a line, that stub and the ends of the strip
   * - predecode tapped
     - 616.4
     - every unit, the tap contact and poly stub to the row gate
     - 0.0277
     - once a line, the fringe at the two ends of the strip
   * - predecode passing
     - 618.4
     - once a line, the stub to the load gate below row 0, which only the
       strip has
     - 0.4034
     - once a line, that stub and the ends of the strip

The dummy pitch's own R and C to ground are the end values of bitcell_row_K
less those of bitcell_row_bare_K. They are 703.7 ohm and 0.3066 fF. A test
counts the poly squares of the dummy pitch in the drawing and finds 703.7 ohm
from the sheet resistance of the technology file as well. A second test adds
the area and edge capacitance of that poly and of the two dummy lines that
cross it, from the same file, and finds 0.3081 fF.

Loaded C and the swing of each line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``taprow wire loaded`` measures the device C of one unit in ngspice as charge
over swing on the unit's schematic, whose transistors carry the drain and
source area and perimeter of the layout. The loaded C of a bitline uses a
swing from VDD to VDD/2 with the wordline low, and that of the wordline a
swing from 0 V to VDD with both bitlines at VDD. EN is swung from 0 V to VDD
in an unselected row, with PA and PB low. ENR and the predecode segments
carry no device, so their loaded C is their C to ground and their couplings.
The swing check rejects a figure whose line moved more than 1 mV off its
intended swing.

Predecode taps
~~~~~~~~~~~~~~

The row gate input that a predecode tap feeds is reported apart from the
line, because the number of taps a line carries depends on the array size.
It is measured on the driver slice, with the PA or PB input swung from 0 V to
VDD in an unselected row and the other two inputs low.

.. list-table:: Device C of one tap
   :header-rows: 1

   * - Half
     - tt (fF)
     - ss (fF)
     - ff (fF)
   * - PA
     - 1.9783
     - 1.9369
     - 2.0142
   * - PB
     - 1.6366
     - 1.6378
     - 1.6295

The report counts by hand the most tapped PA and PB line at R 16 and R 256
under the two-half predecode. A tapped row adds the tapped segment's C to
ground, both its couplings and one tap. A passing row adds the passing
segment's C to ground and both its couplings. End values are left out.

.. list-table:: Hand count of the predecode lines at tt
   :header-rows: 1

   * - R
     - Half
     - Lines
     - Taps a line
     - Passing rows
     - Loaded C a line (fF)
   * - 16
     - PA
     - 4
     - 4
     - 12
     - 24.6
   * - 16
     - PB
     - 4
     - 4
     - 12
     - 23.2
   * - 256
     - PA
     - 16
     - 16
     - 240
     - 284.3
   * - 256
     - PB
     - 16
     - 16
     - 240
     - 278.9

Capacitance-only netlist
~~~~~~~~~~~~~~~~~~~~~~~~

The C to ground is read from a netlist that Magic writes before its
resistance extraction. The netlist that extresist writes grounds each net's
whole capacitance on its resistor nodes and keeps the couplings as well, so
it counts every coupling twice. For the one-tile column whose netlists and
.ext file are kept in ``tests/cases/extraction``, it gives BLB 1.39 fF
against 0.88 fF in the capacitance-only netlist and in Magic's .ext record,
and a test holds the capacitance-only netlist to that record.
