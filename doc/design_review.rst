Design review
=============

This page is the project's record of the design review of taprow. It lists
each finding against the taprow architecture, the fix that the plan now
carries, and the test or run that covers it. The first table holds findings
R1 to R12 of the Design review of the taprow plan. The second holds cases S1
to S5 from a second reading of the plan, with the short checks that were run
for them. The third holds findings K1 to K3, which the first landing and the
runs after it measured. The fourth holds findings V1 to V5 from a review of
the plan as it was changed for the earlier findings. The fifth holds
findings T1 to T4, L1 to L5 and M1 from a review of the landed tile, Liberty
toolkit and kit corners, with M2 found later, and the sixth holds findings
W1 to W4 from a review of the plan as it was changed for T2 and T3.

The work built so far characterises seven kit cells (sky130_fd_sc_hd inv_1,
inv_4, buf_2, nand2_1, nor2_1, dfxtp_1 and dlxtp_1) at tt, ss and ff, with
one ngspice process a circuit. It also draws the bitcell tile, the wordline
driver's row slice and the predecode bus strips, signs them off, and extracts
the per-unit R, C to ground, couplings and loaded C of every array line from
their strips, renders the macro's flat netlist from six block templates
at any size, and runs the macro's read, falling-edge and stopped-clock
benches. The wire model is built with its study and its playback check. The
macro's Liberty and the scale operation are not built yet. A covering test or run that does not exist yet is marked "not built
yet" in the Status column, and no figure on this page comes from one. A
covering test or run that the change now being made adds is marked "built
in this change". Each finding whose test or run is not built in full stands
on the pending list, signoff/pending, under the key taprow:review: followed
by its ID.

Reading the tables
------------------

Each row of the first, third, fourth, fifth and sixth tables has these
columns.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Content
   * - Severity
     - Serious when the plan as first written gives a wrong result or stops,
       minor when it gives a weaker or unjustified result.
   * - Failing case
     - The concrete case that goes wrong under the plan as first written.
   * - Fix
     - What the plan now does, or why nothing is changed.
   * - Covering test or run
     - The test or run that must show the fix holds.
   * - Status
     - Whether that test or run exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 21 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - R1
     - Serious
     - At R 16, tt or ff, word 5 is read and then word 6. With edge-triggered
       address flip-flops the clock enables the wordline while the flip-flops
       still present the old address. The old row then pulls its bitline far
       down, both sense inverters switch, the output latch is set and reset
       at once, and the old row can be overwritten.
     - The address is held by latches that are transparent while CLK is low,
       so the decode settles in the low phase. The internal clock enables the
       selected wordline only after the rising edge. The setup time of A
       therefore includes the decode.
     - A bench at R 16, tt and ff, that reads a word and then its complement
       and checks that Q moves once and that both rows keep their data.
     - Built. The read bench of ``taprow macro bench``
       reads the all-zero, the all-one and a mixed word, each followed by
       its complement and by itself again, and checks that Q moves once a
       read without a glitch and that every cell keeps its bit.
       test_read_bench_at_tt in tests/test_macro_bench.py runs it at R 16,
       W 4 and tt in CI, and reports/macro_benches.md gives its runs at
       R 16, W 4 at tt, ss and ff and at R 64, W 8 at tt.
   * - R2
     - Serious
     - A deck that uses sky130_fd_pr__special_pfet_pass stops in ngspice 45
       on an unknown subcircuit. The special SRAM devices have one size each,
       and Magic extracts them only under the SRAM core marker.
     - The bitcell uses sky130_fd_pr__nfet_01v8 and pfet_01v8 at sizes that
       have a model bin, and the tile is drawn to logic design rules.
     - A test that loads every device size of the bitcell at ss, tt and ff,
       and the lvs check of the tile configuration.
     - Built. ``taprow model-bins`` in ``make tile``
       simulates the six device sizes of the tile and the slice at ss, tt
       and ff. The lvs check of signoff/tile.toml passes on each of the
       eight cells that it lists, the tile, the slice and their strips of
       16 units among them.
   * - R3
     - Serious
     - The unweighted regression of the Sakurai coefficient over 200 sampled
       lines lands 6% to 11% above the step value 0.3788. A gate that stops
       at a 2% difference would stop every run.
     - The regression is weighted for relative error and reported with its
       bootstrap spread, but not gated. The gate is on the form instead.
       With the step-response coefficients, the worst relative error over
       100 held-out runs must be at most 5%.
     - The wire study run, and a unit test of the gate with one case just
       past 5% on each side.
     - Built. ``taprow wire study`` regresses a and b over 200 lines with
       each residual divided by its delay, reports their spread over 20
       bootstrap draws, and gates the form with the recomputed coefficients
       on 100 held-out runs. The report Wire study gives the run, and CI runs
       the held-out gate in ``make wire-check``. test_gate_on_both_sides in
       tests/test_wire_study.py puts the worst error just inside and just
       past 5% on each side.
   * - R4
     - Serious
     - D has no path to Q in the first release, so every setup trial on D
       passes. The bisection never brackets and stops with an error at every
       size and corner.
     - D is judged at the output of the data register. A trial passes when
       the register captures the new value and its CLK to Q is no more than
       10% over the value with a relaxed data edge.
     - A constraint test on D at one point, with the bracket checked by hand.
     - Not built yet.
   * - R5
     - Serious
     - The first plan needed about 1,100 to 1,200 macro transients for each
       size and corner at 5 s to 60 s each, for four sets, plus the unseen
       bisections. That is tens of CPU-hours against 60 minutes on 2 cores.
     - CI characterises R 16, W 4 at tt only, with constraints at one index
       point on sub-netlists and brackets checked before bisection. The full
       sweep runs outside CI and its results are committed. Each stage caps
       its count of transients, and the budget is written for 2 cores.
     - The stage times that .ci/run prints, and the count cap of each stage
       with a test just past the cap.
     - Built with the kit-cell stage, which keeps its count cap, and with the
       wire stage, whose study and playback commands each stop at their own
       cap of transients and print their count and seconds.
       test_points_past_the_cap_fail in tests/test_wire_delay.py runs a
       ladder just past and at its cap. The macro stages are not built yet.
   * - R6
     - Serious
     - The two wire-model faults (Sakurai coefficients exchanged, bitline
       delay linear in length) move the macro's scaled values by 0.05 ps to
       9 ps against bounds of 15 ps to 100 ps. The per-entry fit also absorbs
       b. No item turns from pass to fail, so both fault entries fail.
     - Both faults are caught where the wire model is played back on bare
       lines, at the two limit cases and at 256 and 1024 cells. There the
       exchange moves the delay by 83% and the l^2 term dominates.
     - The signoff faults check with both fault entries.
     - Built. tests/faults/sakurai_swapped.patch and bitline_linear.patch are
       fault entries of signoff/tile.toml whose command is ``taprow wire
       playback``, and each must make it print "over the bound". The faults
       check of ``signoff run signoff/tile.toml`` runs in ``make tile``.
   * - R7
     - Serious
     - CI fitted R 16 and 32 at W 4 only, which leaves the W term open. R 24,
       48 and 96 have no whole address width when n is log2 R. R_D and C_L
       enter a line's delay only together, so a free fit is rank-deficient
       and quietly returns a minimum-norm answer.
     - R may be any whole number with n = ceil(log2 R) and exactly R row
       gates, and the model has a term in n. The quadratic wire terms are
       fixed by extraction. v0, v1, g_w and g_b are fitted per entry, with a
       rank check that fails when the sizes fall short. CI scales from the
       committed full fitted set.
     - A unit test in which a rank-deficient size set fails, and the unseen
       check at R 24, W 6 in CI.
     - Not built yet.
   * - R8
     - Serious
     - A constraint was to fail 30% short of its stated value. For a setup of
       -96.7 ps that point is -67.7 ps, which has more margin, so a correct
       library fails. Below 6.7 ps the 30% step lies inside the 2 ps bound.
     - The fail point is the stated value less max(0.3 times its magnitude,
       2 ps plus the bisection step), always toward less margin.
     - Tests of the fail point at a negative, a small and a large value.
     - Not built yet.
   * - R9
     - Minor
     - A 6T cell with no initial condition settles at about 0.74 V on both
       nodes, so a read in the signoff simulation discharges both bitlines.
     - One stored-pattern table writes the .ic lines of the benches, the
       start entries of signoff and the initial memory of the Verilog model.
     - The signoff logic check on the macro.
     - The table is built. tests/test_pattern.py reads the
       .ic lines, the start entries and the Verilog initial memory back and
       finds the same table, and test_rendered_macro_holds_every_bit in
       tests/test_macro_hold.py holds every bit of the table through 2 ns
       with CLK low at R 16, W 4 and tt. The signoff logic check on the
       macro is not built yet, so R9 stays on the pending list.
   * - R10
     - Minor
     - A 2% refinement threshold was called half of the 5% bound, which it is
       not. Refining each size on its own gives each size its own index, and
       the scale fit cannot use tables with different indexes.
     - Refinement is at 2.5%. The grid is decided once, on the smallest and
       the largest fitted sizes, and used at every size.
     - A unit test that all committed macro samples share one index.
     - Not built yet.
   * - R11
     - Minor
     - The wire playback inside the transistor netlist had a 10% bound with
       no measured reason.
     - The bound is 5% or 2 ps, worst, as for every other unseen point.
     - The wire playback check.
     - Built. ``taprow wire playback`` holds every comparison, on the bare
       lines and inside the netlist, to 5% or 2 ps, whichever is larger.
       tests/test_wire_playback.py puts a comparison just inside and just
       past each limit on both sides.
   * - R12
     - Minor
     - One 256 by 16 deck used 2.6 GB before its transient started, so eight
       workers come near the 24 GiB of the machine.
     - The pool limits its workers by the measured memory of a run, to at
       most 3 at R 256, W 16.
     - The sweep log of peak memory for each worker.
     - Built in part. ``Pool.map`` starts a job only while the measured
       peaks of every open job fit in memory, with tests just inside and
       just past the limit. The macro benches log the peak of each ngspice
       process, and reports/macro_cost.md holds the peaks of both forms at
       four sizes. The sweep is not built, so no sweep log exists, and the
       row stands on the pending list with the measured peaks.

Second review
-------------

Cases S1 to S5 come from a second reading of the plan. For each case the
shortest check that could show it was run on this machine with ngspice-45
and the sky130A combined models, or computed, and the rule that the future
part must keep is written here. The bitcell was not drawn when the checks
were run, so the access transistor took the size that the cases assume
(W 0.42 um, L 0.15 um), with an assumed 0.29 um of contacted diffusion
beyond the gate. The wire per-unit values were assumed, because the tile and
its strips were not extracted then. The Status column says which part of
each rule is built now.

.. list-table::
   :header-rows: 1
   :widths: 5 22 32 31 10

   * - ID
     - Case
     - Shortest check and measured figure
     - Rule the part must keep
     - Status
   * - S1
     - At R 256, row 5 is read and CLK stays high until its bitline is near
       0 V. A moves to row 9 during the high phase, which the hold time
       allows. At the falling edge the few address latches open quickly, but
       the enable line that loads 256 row drivers falls later. If row 9 is
       decoded while the enable is still on, its wordline pulses onto the
       discharged bitline and row 5's data is written into row 9. The plan
       orders events only at the rising edge.
     - None was run. The case needs the address latches, the wordline driver
       and the bitcell column together, and none of them is built, so no
       short simulation can show it. The case cannot be shown without the
       macro.
     - The address latches must open only after the wordline enable has
       fallen at its far end. The min_period and pulse-width benches must
       change A during the high phase and check the stored data of every row
       after the cycle.
     - The latch part is built. The address latches of the
       input register template are opened by a NOR of the internal clock
       and ENR, the enable returned from the far end of its line. Built in
       this change, the falling-edge bench of ``taprow macro bench`` moves
       A in the high phase of four cycles through the all-zero, all-one,
       mixed and complement rows, reads every touched row back and compares
       every cell with its stored bit. reports/macro_benches.md gives its
       runs at R 16, W 4 and R 64, W 8 at ff. The min_period and
       pulse-width benches come with the macro's Liberty, which stands on
       the pending list under taprow:macro:liberty.
   * - S2
     - The bitlines float while CLK is high. At R 200, a column holds 1 in
       row 0 and 0 elsewhere. After a read of row 0, the next cycle has
       A = 200, which selects no row, and CLK stops high. No precharge and no
       cell holds BL, which leaks through 199 off access transistors until
       the sense inverter switches and Q falls to 0 without a read.
     - One off nfet_01v8 with the bitline at 1.8 V and a stored 0 leaks
       4.09 pA at tt and 100 C (1.14 pA at ss, 23.8 pA at ff), against the
       case's 10 pA. A keeper-free line of 200 fF with 199 such devices falls
       0.8 V in 328 us at tt and 100 C, 61 us at ff and 959 us at ss. At
       25 C and tt the leakage is 0.031 pA and the fall takes about 26 ms by
       constant current. The case holds.
     - BL and BLB must each have a weak PMOS keeper gated by its own sense
       output, strong enough to hold the line against every off cell of the
       column at ff and 100 C, and weak enough that the access time bench
       still passes. A bench must hold CLK high for 2 ms at 100 C at ss, tt
       and ff, once with a selected row and once with an address of R or
       more, and Q must not change. Note that 2 ms is about twice the
       slowest keeper-free fall, so a missing keeper fails at every corner.
       That bench must set gmin to 1e-15 S or less, because the default of
       1e-12 S adds about 1.8 pA a device at 1.8 V, which is about 60 times
       the tt leakage at 25 C.
     - The keeper part is built. The precharge template
       has a 0.42/1.0 um pfet keeper on each of BL and BLB, gated by that
       line's sense output. Built, the stopped-clock bench
       of ``taprow macro bench`` holds CLK high for 2 ms at 100 C with gmin
       at 1e-15 S, after a read of the all-zero or the all-one word and a
       second edge on the same row or on address R. reports/macro_benches.md
       gives its runs at R 24, W 4 at ss, tt and ff. At R 200, W 4, the
       case's own size, the bench had not finished the first of its four
       points after 90 minutes in the subcircuit form, so that run stands on
       the pending list under taprow:macro:stopped_r200.
       ``taprow macro margins`` checks that the keeper loses to the cell, by
       a DC deck and by the slopes of a discharged line.
   * - S3
     - Magic extracts the access transistors as devices, so the fitted
       wordline C leaves out their gate capacitance. The netlist needs the
       wire-only C, but the Sakurai and scale terms need the loaded C. The
       bitline junction capacitance is split the same way.
     - At tt and 25 C, charge over a 1.8 V gate swing gives 0.476 fF beside
       a stored 0 and 0.328 fF beside a stored 1, so one cell loads its
       wordline with 0.80 fF and 16 cells with 12.9 fF (the case estimates
       17 fF). The drain at 1.8 V is 0.279 fF, of which 0.132 fF is junction,
       so 256 rows put 71.5 fF of device capacitance on a bitline. The case
       holds.
     - Each line must store its wire C to ground and each of its couplings
       apart, and a loaded C. The netlist segments use the C to ground and
       carry each coupling as its own capacitor. The delay formulas and the
       scale terms use the loaded C, which adds each coupling once and the
       gate or junction capacitance of the line's devices at the line's
       bias, measured in ngspice. Every device in the block templates must
       carry the drain and source area and perimeter of the drawn tile,
       because the kit's default of zero drops the junction.
     - Built for the lines. ``taprow wire extract`` stores the C to ground of
       each line, which leaves out the neighbours named for the line, and
       fits each coupling apart. ``taprow wire loaded`` adds each coupling
       once and the device C of one unit, measured in ngspice on a
       schematic whose transistors carry the layout's area and perimeter.
       Built, the block templates use the C to ground for
       their segments and carry each coupling as its own capacitor, and
       every transistor carries ad, as, pd and ps. The bitcell and the row
       gate take the drawn tile's and slice's values. The rest of the
       periphery is not drawn yet, so it takes the same diffusion lengths,
       and it stands on the pending list under taprow:macro:periphery. The
       covering wire playback comes with the wire study, which is not built
       yet.
   * - S4
     - The enable and predecode lines run the height of the array but carry
       no wire RC. At R 256 and a 2.5 um row pitch they are 640 um long. The
       enable line is in the CLK to Q path and the predecode lines are in the
       setup of A.
     - A 256-segment line of assumed metal 1 (0.893 ohm/um, 0.2 fF/um,
       571 ohm and 128 fF in all) driven by 500 ohm reaches 50% at its far
       end 73.4 ps after the step. The same capacitance lumped at the driver
       takes 44.4 ps, which matches the case's 44 ps, and the wire resistance
       adds 29 ps more. The hand Sakurai figure is 72.1 ps. The per-unit
       values were assumed, because no strip of these lines was extracted
       then. The case holds.
     - The wordline driver template must carry one RC segment a row on the
       enable line and on every predecode line, with per-unit R and C
       extracted from a drawn strip of those lines.
     - EN and ENR are fitted on the strip of the driver's row slice. The
       predecode lines are extracted as the tapped and passing segments of
       the predecode bus strip, each with its per-unit R, C to ground and
       couplings. Built, the wordline driver template
       carries one extracted segment a row on EN, ENR and every predecode
       line, and test_wire_values_come_from_the_extraction in
       tests/test_macro.py checks the values it writes. The access time and
       the setup of A at R 256 come with the sweep, which stands on the
       pending list under taprow:macro.
   * - S5
     - The scale model adds a r_w c_w l_w^2 to every entry, including Q
       transition and the setup and hold of D, whose paths hold no array
       wire. The fit can only partly cancel a quadratic it does not need.
     - A least-squares fit of v0 + v1 n + g_w l_w + g_b l_b over the 12
       fitted sizes to an entry that is constant but carries the fixed term
       (r_w c_w l_w^2 of 100 ps at W 16, a = 0.3788, so 37.9 ps) leaves
       -1.10 ps at W 6 and -3.38 ps at W 12, as the case states (1.1 ps and
       3.4 ps). It also leaves -3.04 ps at the fitted W 8. An entry below
       68 ps therefore misses the unseen bound at W 12, while the CI point at
       W 6 stays inside it. The case holds for the hand estimate of
       r_w c_w l_w^2.
     - The wire terms of each entry kind must follow its path. Q transition
       and the setup and hold of D carry no wire term. The CI unseen check
       must include a point at W 12.
     - Not built yet.

First landing
-------------

Findings K1 to K3 come from the section "Second review, and the first
landing" of the Design review of the taprow plan. The first landing
characterised three kit cells at tt. That landing and the runs after it
measured what the plan had only estimated. Read the failing case of each row
against the plan as it stood before the finding. Every fix in this table is
built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 21 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - K1
     - Serious
     - On the kit's plain netlists at tt, the median of the reference
       comparison over the whole corner was 8.4% against its 25% limit,
       while dfxtp_1 on its own was 26.8%. The median is taken over every
       table entry, and the 224 entries of dfxtp_1 are outnumbered by the
       3,036 entries of the refined gate tables. One cell above the limit
       therefore did not show in the corner's figure.
     - The corner median remains the gate, as the plan specifies. The median
       of each cell, on the plain and the extracted netlists at every
       corner, is reported beside it from signoff's reference CSV. Moving
       the kit cells to the extracted netlists was measured first and
       rejected, because ss and ff then miss their 10% limit (K3).
     - The ``taprow medians`` command, which prints each cell's median
       beside the corner's from the reference CSV of a run, with its own
       tests. The reference check of signoff at each corner.
     - Built. The report's figures are in reports/kit_cells_reference.md.
   * - K2
     - Minor
     - Three kit cells at tt took 450 s on 2 cores, and about half of that
       time went on 47 loads of the models. At that rate the plan's seven
       cells at three corners would take about 50 minutes of CI on 2 cores
       before any macro stage is added.
     - CI characterises tt afresh, and signoff simulates the committed ss
       and ff samples again. The models are loaded once for each circuit
       rather than once for each job, as V1 sets out.
     - The stage times that .ci/run prints on 2 cores.
     - Built. The stage times are in reports/runner_benchmark.md.
   * - K3
     - Serious
     - At ss and ff the kit's tables and ngspice on the combined models
       differ by 10% to 39% for each cell, on the plain and the extracted
       netlists alike. On the extracted netlists the ss and ff medians miss
       their 10% limit. On the plain netlists every corner median is within
       25%, but dfxtp_1 is not.
     - The kit cells stay on the plain netlists at tt, ss and ff. The
       per-cell figures on both netlists at every corner are published in
       reports/kit_cells_reference.md. No limit is changed.
     - The reference check of signoff at ss and ff in CI, run on the
       committed samples.
     - Built.

Review of the changed plan
--------------------------

Findings V1 to V5 come from the section "Review of the changed plan" of the
Design review of the taprow plan. They were found in the plan as it was
changed for S1 to S5 and K1 to K3, partly with short ngspice runs on this
machine. Read the failing case of each row against the plan as it stood
before the finding. V1 and V2 are built. V3 to V5
bind parts that are not built yet, so no test or run covers them, and each
stands on the pending list under taprow:review:V3 to taprow:review:V5.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 21 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - V1
     - Serious
     - With one ngspice session a worker and corner, each job brings a new
       netlist into the session. In ngspice 45 every further netlist in a
       session loads slower than the one before (6.8 s, 21.7 s and 44.3 s in
       pipe mode), and the earlier circuits stay in memory. The 55 or so
       loads of one worker would therefore take hours.
     - Each circuit, that is one netlist and bench at one corner, has its
       own ngspice process. The process stays open across every job and
       refinement round of that circuit and takes each new point by
       alterparam and reset. A second netlist is never loaded into an open
       process, so slews, loads, edges and sizes are .param values of the
       bench.
     - Runner tests that a session gives the same figures as the batch
       runner to the last digit on one table, that a second point on an
       open circuit costs under 1 s, that a second netlist is refused, and
       that a failed measure does not spoil the next point. The kit-cell
       stage time on 2 cores.
     - Built.
   * - V2
     - Serious
     - Each sky130 device instance is a subcircuit that carries its own 48
       model bins. With the kit's spinit an inverter chain peaked at 431 MB
       with 500 transistors and at 1.64 GB with 2,000, so R 256, W 16 would
       need about 20 GB in one process. The sweep could not run its large
       sizes.
     - The macro renderer writes each transistor as an M element, with one
       model card for each distinct size at a corner, taken from the kit's
       matching bin with mismatch switched off. The netlist is written once
       for each corner, and signoff includes that very file. The pool limits
       its workers by the measured peak of each circuit.
     - A CI test that the M-element netlist agrees with the subcircuit form
       at R 16, W 4 to 0.1%. The sweep log of peak memory of each worker at
       R 128 and R 256, W 16.
     - Built. test_tt_equivalence_at_r16_w4 in
       tests/test_macro_equivalence.py runs in CI, and
       reports/macro_equivalence.md holds the same comparison at tt, ss and
       ff. test_kit_bins_and_figures_match_the_subcircuit in
       tests/test_cards.py holds the bin of every size against ngspice. The
       cost run of reports/macro_cost.md logs the peak memory of each
       process at R 128 and R 256, W 16, and the pool reads those peaks.
       The sweep itself is not built, so its log of each worker stands
       under R12.
   * - V3
     - Serious
     - After the fix of S1 the setup of A depends on the enable line and its
       return, and min_period on the predecode lines, but the scale entries
       left those lines out. A missing fixed l^2 term is absorbed at the
       fitted sizes with a residual of 0.22 ps and then misses by 9.7 ps at
       R 256. The return line was in neither the extracted strip nor the
       template.
     - Each entry kind carries every line on its path. The constraints of A
       carry the predecode, enable and return lines. min_period and the
       pulse widths carry those and the wordline and bitline as well. The
       return line is drawn and extracted with the other lines.
     - A scale unit test with a synthetic missing l^2 term, which must fail
       at R 256. The sweep comparison at R 256.
     - The return line ENR is drawn and extracted with the other lines. The
       scale entries and the unit test are not built yet.
   * - V4
     - Minor
     - The 2 ms stopped-clock bench of S2 at a largest step of 10 ps needs
       2e8 time points at R 200, and it would not finish.
     - The bench sets its own largest step, about 1 us once the read is
       over. Every transient has a cap on its time points and fails when it
       reaches the cap.
     - A unit test of a transient that is stopped by its point cap. The
       bench's point count in the sweep log.
     - Built. The runner caps every transient it runs, and
       the hold, loaded-C, margin and bench decks do the same. The study
       decks under spice/studies, which were run once for their reports,
       carry no cap, and they stand on the pending list under
       taprow:studies:point_cap.
       test_transient_stopped_by_its_cap in tests/test_transient_cap.py runs
       an RC transient that ngspice stops at its cap and checks that the
       run fails. The stopped-clock bench keeps the bench step by
       breakpoints until the read has settled and takes a largest step of
       1 us after it. Its point count is in its summary and in
       reports/macro_benches.md, and the sweep log waits for the sweep.
   * - V5
     - Minor
     - The CI budget did not count the pulse-width bisections, the row
       read-back or the unseen size at W 12. With them it would have come
       to about 57 of the 60 minutes on 2 cores.
     - The stage rows count every bisection, read-back and size. A trial
       reads back only the rows it touched. Before a stage is added that
       would take the total past 50 minutes on 2 cores, the budget is worked
       out again.
     - The stage times that .ci/run prints on 2 cores.
     - Not built yet.

Review of the landed tile, toolkit and kit corners
--------------------------------------------------

Findings T1 to T4, L1 to L5 and M1 come from the section "Review of the
landed tile, toolkit and kit corners" of the Design review of the taprow
plan. They were found by working cases through what landed with the kit
corners, the Liberty toolkit and the tile. The tile and its extraction were
run again, the toolkit was used as a new user would use it, and 800 mutated
copies of the tt sample were read and written again. T2 and T3 changed the
plan, which now has predecode lines of two kinds, column strips three
columns wide and a coupling capacitor between columns in the netlist. Read
the failing case of each row against the project as it stood before the
finding.

T1 to T4 are built. The extraction of T2 and T3 came with the tile, and the
renderer's tap count of T2 and the coupling capacitors of T3 came after it.
L1 to L5 bind the Liberty toolkit and are built. M1 binds the
kit-cell characterisation and is built. M2 was found later, by bisecting the
committed samples between their grid points.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 21 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - T1
     - Serious
     - The fit limit was 1% of the line's whole value at 16 units, and the
       end value is most of that value on a metal line. EN, for example, had
       1,199 of its 1,233 ohm as end value. With 39 ohm added at the EN port
       of one strip the fit gave EN 4.73 ohm a unit, 119% too high, at a
       residual of 0.98% of the whole value, and it passed. PA passed the
       same way with an error of 90% and BL with one of 25%.
     - The largest residual is judged against the line's own part at 16
       units, 16 times the slope, and no longer against the whole value.
     - Fit tests with a wrong EN strip and a wrong BL strip, each of which
       must fail, and a case just inside the limit that must pass.
     - Built. test_fit_limit_is_one_percent_of_the_own_part
       in tests/test_extraction.py sets the residual to 1.001 and 0.999 of
       the limit, and the first fails while the second passes.
       test_end_effect_cannot_hide_a_wrong_strip adds 39 ohm to EN and
       9.3 ohm to BL of the 16-unit strip. Each residual stays under 1% of
       the whole value (12.42 ohm against 12.73 ohm for EN, 2.96 ohm
       against 2.99 ohm for BL), and each fit fails.
       test_failed_fit_writes_nothing adds 500 ohm to WL of bitcell_row_8,
       39 ohm to EN of driver_column_16 and 9.3 ohm to BL_1 of
       bitcell_column3_16 in freshly extracted strips, and each run fails
       and writes no result.
   * - T2
     - Serious
     - Every slice of the driver strip tapped the same PA and PB lines, so
       the loaded C a row of PA, 3.06 fF, counted a row gate input on every
       row. In the macro a line is tapped only by the rows of its code. At
       R 256 a PA line carries about 16 taps of 3.06 fF and 240 passing
       rows of 0.80 fF, some 240 fF, and not the 782 fF of 256 rows at
       3.06 fF, which is 3.3 times as much.
     - The address is predecoded in two halves, as the section The macro of
       the taprow architecture sets out. A tapped and a passing predecode
       line are drawn side by side, and the wire C of each kind and the
       device C of one tap are reported apart.
     - Extraction of the tapped and passing segments, and a hand count of
       the taps of a line at R 16 and R 256 in the renderer's test.
     - Built. predecode_tapped_K and predecode_passing_K are drawn, signed
       off at 16 rows and fitted, and the device C of one tap is reported
       apart from the line. tests/test_predecode.py counts the taps of each
       line by hand at R 16, R 24, R 200 and R 256. The extraction report
       gives a PA line 24.6 fF at R 16 and 284.3 fF at R 256 at tt,
       couplings included. Built, test_taps_at_16_rows and
       test_taps_at_256_rows in tests/test_macro.py count the tap stubs of
       every PA and PB line in the rendered netlist against the same hand
       count.
   * - T3
     - Serious
     - The column strips were one column wide. In a strip of three columns
       the middle BL has 0.974 fF of wire C a tile, against the 0.882 fF
       reported, and the BLB of one column couples to the BL of the next
       with 249 aF a tile, 26% of the wire C (236 aF by hand from the
       sidewall coefficient). Every column is read on every access, so
       every bitline has such a neighbour.
     - The column strips are three columns wide, and the middle column's
       values and the coupling between columns are used. The netlist
       carries one coupling capacitor a row between neighbouring columns,
       the array has dummy edge columns, and CLK to Q is read on the
       all-zero and all-one words.
     - Extraction of the three-column strips, and the coupling compared with
       the technology file's sidewall coefficient.
     - Built. bitcell_column3_K is drawn, signed off at 16
       rows and extracted, and BL and BLB are taken from its middle column.
       test_coupling_against_the_sidewall_coefficient in
       tests/test_extraction.py compares BLB-BL left and right, EN-ENR and
       the four bus couplings with the sidewall coefficient, within 0.8 to
       1.25. For BLB-BL it finds 235.7 aF by hand against 249.5 aF
       extracted. Built, the
       bitcell column template carries one coupling capacitor a row from
       each BLB to the next column's BL, and
       test_edge_columns_couple_to_the_dummy_lines and
       test_wire_values_come_from_the_extraction in tests/test_macro.py
       check its value and the dummy lines at both edges. The all-zero and
       all-one reads come with the macro's benches, which stand on the
       pending list under taprow:review:R1.
   * - T4
     - Minor
     - The swing check of the loaded C rejects a line that moved more than
       1 mV off its intended swing, but its only test was 0.9 V off. With
       the tolerance raised to 0.5 V every test still passed.
     - Cases just past and just inside the limit.
     - Unit tests at 1.1 mV and 0.9 mV off the swing.
     - Built, by the swing-check cases at 1.1 mV and 0.9 mV
       in tests/test_loaded.py. A wordline and a bitline 1.1 mV off, above
       and below, fail, and the same lines 0.9 mV off pass.
   * - L1
     - Serious
     - ``taprow lib edit`` with ``--remove
       'cell(sky130_fd_sc_hd__dfxtp_1)/pin(*)/timing'`` removed all three
       timing groups of the flop, although the step ``timing`` holds no
       pattern and matches two groups under pin D. The guard compared the
       total number of matches with the number of parents, and not the
       matches under each parent.
     - A step without a pattern that matches more than one group under any
       one parent fails.
     - Edit tests with the pattern on an earlier step, for ``--set`` and
       for ``--remove``.
     - Built. The two failure cases "set on a plain step
       after a pattern" and "remove of a plain step after a pattern" of
       test_failure_writes_nothing in tests/test_lib_commands.py run
       ``pin(*)/timing`` on dfxtp_1, and both fail and write nothing.
       test_pattern_step_takes_every_timing_group_of_the_flop sets and
       removes all three groups with ``pin(*)/timing[*]``.
   * - L2
     - Serious
     - Removing pin A of inv_1 with ``taprow lib edit`` wrote a file whose
       function and related_pin name a pin that is no longer there, and
       OpenSTA was killed by signal 11 when it read the file.
     - The check before a write refuses a reference to a pin that the cell
       lacks.
     - An edit test that removes a referenced pin and writes nothing.
     - Built. The case "edit that removes a pin in use" of
       test_failure_writes_nothing removes pin A of inv_1, and
       test_write_refuses_a_reference_to_a_missing_pin in
       tests/test_operations.py removes a pin, a bus, a clock pin and an
       ff_bank in turn. test_removing_a_pin_nothing_names_is_written and
       test_every_kit_cell_names_only_its_own_pins hold the cases that must
       still be written.
   * - L3
     - Minor
     - A short table row, a value that is not a number and a missing
       template are reported by group path, with no file or line. A merge
       of two files with the same library name therefore does not say which
       file is broken.
     - Every reader error names the file and the line.
     - Reader tests that expect the file and line for each kind of error.
     - Built, by test_reader_errors_name_the_file_and_line
       and test_cell_given_twice_names_both_lines in tests/test_reader.py.
       tests/test_places.py checks the line of every group and attribute
       of the kit's full tt library against the text.
   * - L4
     - Minor
     - nan and inf in a table pass ``parse`` and ``lookup`` but fail
       ``write``, so a file that the reader accepts cannot be written back.
     - The reader rejects a number that is not finite and names the file and
       the line.
     - Reader tests with nan and with inf.
     - Built, by test_non_finite_numbers_fail, in tables,
       indices, simple and complex attributes and a number with a unit.
       test_finite_limits_and_names_read reads the largest double.
   * - L5
     - Minor
     - Among 800 mutated copies of the tt sample, a simple attribute given
       twice in one group (related_power_pin, clocked_on, max_capacitance)
       was read without a message, and the model then held the attribute
       twice.
     - A simple attribute given twice in one group is an error that names
       both lines. Complex attributes that Liberty allows to repeat stay
       allowed.
     - A reader test with a repeated simple attribute and with a repeated
       voltage_map.
     - Built, by test_simple_attribute_given_twice_fails
       and test_repeated_complex_attributes_and_one_name_in_two_groups_read.
   * - M1
     - Minor
     - The kit's dfxtp_1 and dlxtp_1 carry a min_pulse_width arc on CLK and
       on GATE, but the library that taprow writes has none, so OpenSTA
       checks no pulse width on these cells.
     - The pulse widths of the kit flop and latch are found by bisection,
       by the same method as the macro's.
     - signoff's pulse-width simulation at one grid point, and a test of the
       arc list against the kit's arc keys.
     - Built. test_written_kit_cells_carry_the_kit_arcs holds the arc keys
       of every cell of the three committed samples to the kit's.
       test_pulse_width_at_stated_value simulates each pulse width of the
       tt sample again at 1 ps on either side of it. The signoff of the
       kit cells judges the pulse widths at tt, ss and ff.
   * - M2
     - Serious
     - Constraint tables kept three slews and missed 5% between them.
     - Refined between grid points.
     - tests/test_off_grid.py, final grid checks, three corners.
     - Built. One ff table is left out and pending.

Review of the plan as changed for T2 and T3
-------------------------------------------

Findings W1 to W4 come from the section "Review of the plan as changed for
T2 and T3" of the Design review of the taprow plan. They were found in the
plan as changed for the predecode lines, the coupling between columns and
the dummy columns, by working cases through it with RC ladders in ngspice
and fits in numpy. Read the failing case of each row against the plan as it
stood before the finding. The extraction parts of W2, W3 and W4 came with
the tile. This change builds the renderer and template parts of W1 to W4,
which completes W2. The other parts of W1, W3 and W4 bind the benches, the
wire playback and the scale operation, which are not built yet, so each of
them stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 21 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - W1
     - Serious
     - The share of tapped rows of a predecode line changes with n (PB has
       1.50, 1.67, 1.25 and 1.12 fF a row at R 16, 24, 64 and 256), so one
       fixed c cannot describe the line. A fit of
       v0 + v1 n + a r c l^2 + g l over R 16 to 128 missed by 2.8 ps to
       7.4 ps at R 24 and by 11 ps to 56 ps at R 256 on the predecode part
       alone. At R 200 the slowest row is row 191, at the end of PB11's 16
       taps, and it is 10 ps to 16 ps slower than row 199.
     - The fixed term of each predecode line is the distributed RC delay to
       its slowest row, computed at each size from the rendered tap layout,
       and g is fitted against the line's total loaded C from its taps. In
       the same fit that leaves at most 0.16 ps at R 24 and 1.1 ps at
       R 256. The benches take the slowest row from the tap layout.
     - Scale unit cases at R 24 and R 200, and the renderer's slowest-row
       test at R 200.
     - The renderer's part is built.
       test_slowest_row_at_200_rows in tests/test_macro.py finds row 191
       on PB11 from the rendered tap layout and the extracted loaded C at
       tt, and tests/test_predecode.py checks the Elmore delay to each tap
       against a hand calculation and finds row 191 for a driver of 0 ohm,
       2009 ohm and 20090 ohm. The scale unit cases are not built yet, so
       W1 stays on the pending list.
   * - W2
     - Serious
     - A dummy column between the driver and column 0 with its wordlines on
       VGND shorts every row driver, because the poly wordline forms the
       access gates. With its gates on the wordline instead, the dummy cells
       add 50% to the array's transistors at R 16, W 4, conduct from their
       VPWR lines and sit at the metastable point with no stored value.
     - The dummy is a pair of metal 1 lines on VPWR with no cells under it.
       The wordline crosses that pitch over field oxide, and the pitch is
       drawn, extracted and counted in l_w.
     - Row strips that start with the dummy pitch, and a hand count of the
       transistors at R 16, W 4.
     - Built. bitcell_row_K starts
       with the dummy pitch and bitcell_row_bare_K leaves it out, and the
       pitch's own 703.7 ohm and 0.3066 fF follow from the end values of
       the two fits. test_dummy_pitch_resistance_from_sheet_and_squares in
       tests/test_extraction.py finds 703.7 ohm both by hand and extracted,
       test_dummy_pitch_capacitance_from_area_and_perimeter finds 0.3081 fF
       by hand against 0.3066 fF extracted, and test_strip_instances_by_hand in tests/test_tile.py counts no cell
       in the pitch. Built, test_hand_count_of_transistors
       in tests/test_macro.py counts 790 transistors at R 16, W 4 by hand
       and in the rendered netlist, with 96 in the first column as in every
       other, so the netlist has no dummy cell. The scale operation that
       counts the pitch in l_w stands on the pending list under
       taprow:scale.
   * - W3
     - Serious
     - The predecode lines form a bus of 8 to 32 lines, but the strip drew
       one PA and one PB line with no bus neighbours. An address step lowers
       one line and raises its neighbour, which doubles their coupling. With
       two neighbours at the measured metal spacing the passing C a row
       rises by 63% to 102%, and an RC run gave 19 ps to 22 ps against
       14.9 ps at R 24 and 213 ps to 259 ps against 141 ps at R 256.
     - A bus strip with a victim line between two neighbours, tapped and
       passing, is extracted for its coupling. The template carries
       coupling capacitors between bus neighbours, and the setup benches of
       A step between two codes whose lines are neighbours.
     - Extraction of the bus strip, and the setup of A at R 24 and R 256 in
       the sweep.
     - The extraction part is built. predecode_tapped_K and
       predecode_passing_K run P between P_LEFT and P_RIGHT, and each
       coupling of P to a neighbour is fitted, at 404.1 aF to 420 aF a row.
       test_coupling_against_the_sidewall_coefficient checks all four. The
       template's bus coupling capacitors are built, and
       test_wire_values_come_from_the_extraction checks a tapped left, a
       tapped right and a passing pair. The renderer gives the pair of codes
       for the setup step (175 to 191 at R 200). The setup of A at R 24 and
       R 256 is not built yet, so W3 stays on the pending list.
   * - W4
     - Serious
     - The delay formulas used wire plus device C, 1.294 fF a row for the
       middle bitline, while the netlist line carried the 0.249 fF coupling
       to a neighbour that stays high on top of that, 1.543 fF a row. The
       formulas and the netlist were therefore 16% apart.
     - The C to ground of a line and its coupling are extracted and
       reported apart. The bitline's loaded C holds the coupling once, and
       the netlist carries it as its own capacitor.
     - Wire playback of the bitline against the transistor netlist.
     - The extraction part is built. ``taprow wire extract``
       leaves the neighbours named for each line out of its C to ground and
       fits each coupling from the .ext files, and ``taprow wire loaded``
       counts each coupling once in the loaded C. At tt BL has 0.7240 fF to
       ground, 0.2497 fF of coupling and 1.2936 fF of loaded C a row.
       test_ground_capacitance_leaves_out_the_named_neighbours and
       test_ground_and_couplings_make_up_the_whole_line in
       tests/test_extraction.py, and test_loaded_c_by_hand in
       tests/test_loaded.py, cover that part. Built, the
       netlist carries each coupling as its own capacitor, apart from the C
       to ground. Built, the wire playback of the bitline against the
       transistor netlist: ``taprow wire playback --netlist`` times the
       bitline inside the compact netlist and predicts it from the bare
       extracted line with its loaded C, at R 16, W 4 in CI and at R 64, W 8
       in the report Wire playback.

Running the second-review checks
--------------------------------

You run the checks with ``python3 scripts/second_review.py`` from the top of
the work tree. The script needs ngspice and numpy. It runs the decks in
spice/studies/ one after another in build/runs/second_review/, with the
kit's spinit as .spiceinit and one ngspice thread, and prints each figure as
it goes. A run takes about half a minute, most of it spent loading the
models once for each deck.

The script stops with an error that names the deck and the measure when
ngspice reports an error, a measure fails or a measure is missing. It then
writes the generated report Second review studies, which gives every figure
of the checks with the conditions under which it was measured. The logs of
each deck stay in the run folder and are not committed.
